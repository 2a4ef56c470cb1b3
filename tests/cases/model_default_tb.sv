`timescale 1ns/1ps

// every parameter but CF is given, so the model must stop at time zero
module model_default_tb;

  real avdd = 3.3;
  real avss = 0.0;
  real inp = 1.65;
  real inn = 1.65;
  real outp;
  real outn;
  logic ena = 1'b1;

  dunlin_bridge #(
    .VDD(3.3), .A1(630.0), .POLE1_HZ(230.0), .A2(45.0), .POLE2_HZ(10.0e6),
    .RIN_P(50.0e3), .RIN_N(50.0e3), .RF_P(5.25e6), .RF_N(5.25e6), .CSUM(15.0e-12),
    .ACD1(0.0), .EN_WHITE(35.0e-9), .FC_HZ(200.0), .T_BIAS(10.0e-6),
    .IDD_ON(102.0e-6), .IDD_PD(0.33e-9), .VOCM(1.65), .VOUT_LO(0.25), .VOUT_HI(3.05),
    .STEP(1.0e-6), .SEED(1)
  ) dut (.avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .phase_a(1'b1), .phase_b(1'b0));

  initial begin
    #1000000;
    $display("default_outp_v = %.6f", outp);
    $finish;
  end

endmodule
