`timescale 1ns/1ps
`include "model_params.svh"

// +overlap raises phase_b at 25 us while phase_a is high, +unknown makes phase_a unknown
// there; either must stop the run before its figure
module model_chop_fault_tb;

  `include "dunlin_bridge_parameters.svh"

  real avdd = VDD;
  real avss = 0.0;
  real inp = 0.5 * VDD;
  real inn = 0.5 * VDD;
  real outp, outn;
  logic ena = 1'b1;
  logic phase_a = 1'b1;
  logic phase_b = 1'b0;

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(20.0e-9), .SEED(1), .CHOPPED(1)) dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .phase_a(phase_a), .phase_b(phase_b));

  initial begin
    #25005;
    if ($test$plusargs("overlap"))
      phase_b = 1'b1;
    if ($test$plusargs("unknown"))
      phase_a = 1'bx;
    #75000;
    $display("fault_outp_v = %.6f", outp);
    $finish;
  end

endmodule
