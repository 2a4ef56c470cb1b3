`timescale 1ns/1ps
`include "model_params.svh"

module dunlin_bridge_sample_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PI = 3.141592653589793;
  localparam real SIGNAL = 5.0e-3;
  localparam real TONE = 0.1;
  localparam real RSRC = 2500.0;

  localparam real CM_STEP = 10.0e-6;
  localparam real OFFSET_STEP = 1.0e-6;

  real avdd = VDD;
  real avss = 0.0;
  logic ena = 1'b1;

  real cm_inp = 0.5 * VDD, cm_inn = 0.5 * VDD, cm_outp, cm_outn;
  real offset_inp = 0.5 * VDD, offset_inn = 0.5 * VDD, offset_outp, offset_outn;

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(CM_STEP), .SEED(1)) cm_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(cm_inp), .inn(cm_inn), .outp(cm_outp), .outn(cm_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(OFFSET_STEP), .SEED(2)) offset_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(offset_inp), .inn(offset_inn), .outp(offset_outp), .outn(offset_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  real diff_gain;
  real cm_gain;
  real offset;

  `include "cm_tone.svh"

  task automatic measure_cmrr;
    #(0.5 * CM_STEP * 1.0e9);
    cm_tone(0, diff_gain);
    cm_tone(1, cm_gain);
    disable cm_dut.stepping;
  endtask

  // balanced bridge, mean of the output over 1.9 ms to 2 ms, divided by 100 as the cmrr deck does
  task automatic measure_offset;
    integer n;

    offset = 0.0;
    #(0.5 * OFFSET_STEP * 1.0e9);
    for (n = 1; n <= 2000; n = n + 1) begin
      #(OFFSET_STEP * 1.0e9);
      if (n > 1900)
        offset = offset + (offset_outp - offset_outn) / 100.0 / 100.0;
    end
    disable offset_dut.stepping;
  endtask

  initial begin
    fork
      measure_cmrr();
      measure_offset();
    join
    if (cm_gain <= 0.0)
      $fatal(1, "dunlin_bridge_sample_tb: no common-mode output, so the cmrr is unbounded");
    $display("model_cmrr_db = %.4f", 20.0 * $log10(diff_gain / cm_gain));
    $display("model_offset_mv = %.6f", offset * 1.0e3);
    $finish;
  end

endmodule
