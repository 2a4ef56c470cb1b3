`timescale 1ns/1ps
`include "model_params.svh"

module model_checks_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PI = 3.141592653589793;
  localparam real SIGNAL = 5.0e-3;
  localparam real TONE = 0.1;

  localparam real CM_STEP = 10.0e-6;
  localparam real STEP_A = 1.0e-6;
  localparam real STEP_B = 50.0e-6;
  localparam real STEP_C = 5.0e-3;

  real avdd = VDD;
  real avss = 0.0;
  logic ena = 1'b1;

  real cm_inp = 0.5 * VDD, cm_inn = 0.5 * VDD, cm_outp, cm_outn;
  real a_inp = 0.5 * VDD, a_inn = 0.5 * VDD, a_outp, a_outn;
  real b_inp = 0.5 * VDD, b_inn = 0.5 * VDD, b_outp, b_outn;
  real c_inp = 0.5 * VDD, c_inn = 0.5 * VDD, c_outp, c_outn;

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(CM_STEP), .SEED(1)) cm_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(cm_inp), .inn(cm_inn), .outp(cm_outp), .outn(cm_outn),
    .phase_a(1'b1), .phase_b(1'b0));
  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP_A), .SEED(2)) a_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(a_inp), .inn(a_inn), .outp(a_outp), .outn(a_outn),
    .phase_a(1'b1), .phase_b(1'b0));
  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP_B), .SEED(3)) b_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(b_inp), .inn(b_inn), .outp(b_outp), .outn(b_outn),
    .phase_a(1'b1), .phase_b(1'b0));
  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP_C), .SEED(4)) c_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(c_inp), .inn(c_inn), .outp(c_outp), .outn(c_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  real diff_gain;
  real cm_gain;
  real level [0:5];
  real spread [0:5];

  `include "cm_tone.svh"

  task automatic measure_cm;
    #(0.5 * CM_STEP * 1.0e9);
    cm_tone(0, diff_gain);
    cm_tone(1, cm_gain);
    disable cm_dut.stepping;
  endtask

  // +5 mV then -5 mV, 400 steps each, mean and spread over the last 100
  task automatic hold_levels(input integer which, input real step);
    real y;
    real low;
    real high;
    integer sign;
    integer n;

    #(0.5 * step * 1.0e9);
    for (sign = 0; sign < 2; sign = sign + 1) begin
      level[2 * which + sign] = 0.0;
      low = 1.0e30;
      high = -1.0e30;
      for (n = 1; n <= 400; n = n + 1) begin
        case (which)
          0: begin a_inp = 0.5 * VDD + (sign ? -0.5 : 0.5) * SIGNAL; a_inn = 0.5 * VDD - (sign ? -0.5 : 0.5) * SIGNAL; end
          1: begin b_inp = 0.5 * VDD + (sign ? -0.5 : 0.5) * SIGNAL; b_inn = 0.5 * VDD - (sign ? -0.5 : 0.5) * SIGNAL; end
          default: begin c_inp = 0.5 * VDD + (sign ? -0.5 : 0.5) * SIGNAL; c_inn = 0.5 * VDD - (sign ? -0.5 : 0.5) * SIGNAL; end
        endcase
        #(step * 1.0e9);
        case (which)
          0: y = a_outp - a_outn;
          1: y = b_outp - b_outn;
          default: y = c_outp - c_outn;
        endcase
        if (n > 300) begin
          level[2 * which + sign] = level[2 * which + sign] + y / 100.0;
          low = y < low ? y : low;
          high = y > high ? y : high;
        end
      end
      spread[2 * which + sign] = high - low;
    end
    case (which)
      0: disable a_dut.stepping;
      1: disable b_dut.stepping;
      default: disable c_dut.stepping;
    endcase
  endtask

  integer k;
  real worst;

  initial begin
    fork
      measure_cm();
      hold_levels(0, STEP_A);
      hold_levels(1, STEP_B);
      hold_levels(2, STEP_C);
    join

    worst = 0.0;
    for (k = 0; k < 6; k = k + 1)
      worst = spread[k] > worst ? spread[k] : worst;
    $display("check_diff_gain_db = %.5f", 20.0 * $log10(diff_gain));
    $display("check_cm_gain_db = %.5f", 20.0 * $log10(cm_gain));
    $display("check_cmrr_db = %.4f", 20.0 * $log10(diff_gain / cm_gain));
    $display("check_plus_v = %.6f", level[0]);
    $display("check_minus_v = %.6f", level[1]);
    $display("check_step_gain_db_1us = %.6f", 20.0 * $log10((level[0] - level[1]) / (2.0 * SIGNAL)));
    $display("check_step_gain_db_50us = %.6f", 20.0 * $log10((level[2] - level[3]) / (2.0 * SIGNAL)));
    $display("check_step_gain_db_5ms = %.6f", 20.0 * $log10((level[4] - level[5]) / (2.0 * SIGNAL)));
    $display("check_step_spread_v = %.3e", worst);
    $finish;
  end

endmodule
