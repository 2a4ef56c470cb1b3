// open loop of 1e5 with its dominant pole at 10 Hz and a summing-node capacitance of 100 pF,
// so the loop gain and the summing nodes both shape the closed-loop bandwidth
`define DB_VDD 3.3
`define DB_A1 1000.0
`define DB_POLE1_HZ 10.0
`define DB_A2 100.0
`define DB_POLE2_HZ 1.0e9
`define DB_RIN_P 47.0e3
`define DB_RIN_N 47.0e3
`define DB_RF_P 4.8e6
`define DB_RF_N 4.8e6
`define DB_CF 0.8e-12
`define DB_CSUM 100.0e-12
`define DB_ACD1 0.0
`define DB_VOS1 0.0
`define DB_NL2 0.0
`define DB_NL3 0.0
`define DB_NL4 0.0
`define DB_NL5 0.0
`define DB_NL_SPAN 2.0
`define DB_EN_WHITE 20.0e-9
`define DB_FC_HZ 0.0
`define DB_T_BIAS 10.0e-6
`define DB_IDD_ON 102.0e-6
`define DB_IDD_PD 0.33e-9
`define DB_VOCM 1.65
`define DB_VOUT_LO 0.25
`define DB_VOUT_HI 3.05
