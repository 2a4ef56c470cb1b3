// the corner's parameters from the defines of model_params.svh, for inclusion in a testbench module

localparam real VDD = `DB_VDD;
localparam real A1 = `DB_A1;
localparam real POLE1_HZ = `DB_POLE1_HZ;
localparam real A2 = `DB_A2;
localparam real POLE2_HZ = `DB_POLE2_HZ;
localparam real RIN_P = `DB_RIN_P;
localparam real RIN_N = `DB_RIN_N;
localparam real RF_P = `DB_RF_P;
localparam real RF_N = `DB_RF_N;
localparam real CF = `DB_CF;
localparam real CSUM = `DB_CSUM;
localparam real ACD1 = `DB_ACD1;
localparam real VOS1 = `DB_VOS1;
localparam real NL2 = `DB_NL2;
localparam real NL3 = `DB_NL3;
localparam real NL4 = `DB_NL4;
localparam real NL5 = `DB_NL5;
localparam real NL_SPAN = `DB_NL_SPAN;
localparam real EN_WHITE = `DB_EN_WHITE;
localparam real FC_HZ = `DB_FC_HZ;
localparam real T_BIAS = `DB_T_BIAS;
localparam real IDD_ON = `DB_IDD_ON;
localparam real IDD_PD = `DB_IDD_PD;
localparam real VOCM = `DB_VOCM;
localparam real VOUT_LO = `DB_VOUT_LO;
localparam real VOUT_HI = `DB_VOUT_HI;

// every parameter but EN_WHITE, STEP, SEED and RSRC, which each testbench gives per copy
`define MODEL_PARAMETERS \
    .VDD(VDD), .A1(A1), .POLE1_HZ(POLE1_HZ), .A2(A2), .POLE2_HZ(POLE2_HZ), \
    .RIN_P(RIN_P), .RIN_N(RIN_N), .RF_P(RF_P), .RF_N(RF_N), .CF(CF), .CSUM(CSUM), .ACD1(ACD1), \
    .VOS1(VOS1), .NL2(NL2), .NL3(NL3), .NL4(NL4), .NL5(NL5), .NL_SPAN(NL_SPAN), \
    .FC_HZ(FC_HZ), .T_BIAS(T_BIAS), .IDD_ON(IDD_ON), .IDD_PD(IDD_PD), \
    .VOCM(VOCM), .VOUT_LO(VOUT_LO), .VOUT_HI(VOUT_HI)
