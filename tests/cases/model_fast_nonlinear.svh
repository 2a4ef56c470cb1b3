// the fast corner's parameters of a model bench run, with its static nonlinearity; its small
// even terms once gave an exact root that the newton loop threw away
`define DB_VDD 3.6
`define DB_A1 558.473776
`define DB_POLE1_HZ 469.928688
`define DB_A2 38.8722582
`define DB_POLE2_HZ 11332436.1
`define DB_RIN_P 44757.418
`define DB_RIN_N 44757.418
`define DB_RF_P 4699525.71
`define DB_RF_N 4699525.71
`define DB_CF 4.10847748e-13
`define DB_CSUM 1.48897441e-11
`define DB_ACD1 -1.83089e-13
`define DB_VOS1 -1.16391795e-12
`define DB_NL2 -9.94390348e-13
`define DB_NL3 1.12145656e-06
`define DB_NL4 1.5514654e-13
`define DB_NL5 3.74855855e-07
`define DB_NL_SPAN 1.97768374
`define DB_EN_WHITE 6.23564138e-08
`define DB_FC_HZ 57.5693321
`define DB_T_BIAS 1.11272527e-08
`define DB_IDD_ON 0.000154664
`define DB_IDD_PD 7.47791e-10
`define DB_VOCM 1.83076
`define DB_VOUT_LO 0.58779
`define DB_VOUT_HI 3.0553
