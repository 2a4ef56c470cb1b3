`timescale 1ns/1ps
`include "model_params.svh"

module model_chop_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real SIGNAL = 1.0e-3;
  localparam real STEP = 20.0e-9;
  localparam real CLOCK_NS = 500.0;
  localparam integer HALF = 93;
  localparam integer HALVES = 8;

  // the last quarter of a half-period, as the adc converts
  localparam integer WINDOW_START = 70;

  real avdd = VDD;
  real avss = 0.0;
  logic ena_on = 1'b1;
  logic pd_ena = 1'b0;

  real inp = 0.5 * VDD + 0.5 * SIGNAL;
  real inn = 0.5 * VDD - 0.5 * SIGNAL;
  real hold_inp = 0.5 * VDD + 0.5 * SIGNAL;
  real hold_inn = 0.5 * VDD - 0.5 * SIGNAL;

  real chop_outp, chop_outn;
  real plain_outp, plain_outn;
  real hold_outp, hold_outn;
  real pd_outp, pd_outn;

  // clock and phases as chop_ctrl makes them: half-periods of HALF cycles, each opening with
  // one dead cycle; the edges sit 5 ns off the model's steps
  logic clk = 1'b0;
  logic phase_a = 1'b1;
  logic phase_b = 1'b0;
  integer cycle = 0;

  initial begin
    #5;
    forever #(0.5 * CLOCK_NS) clk = ~clk;
  end

  always @(posedge clk) begin
    cycle <= cycle + 1;
    phase_a <= (cycle + 1) % HALF != 0 && ((cycle + 1) / HALF) % 2 == 0;
    phase_b <= (cycle + 1) % HALF != 0 && ((cycle + 1) / HALF) % 2 == 1;
  end

  logic hold_a = 1'b1;
  logic hold_b = 1'b0;
  logic pd_a = 1'bx;
  logic pd_b = 1'bx;
  logic plain_a = 1'b1;
  logic plain_b = 1'b1;

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP), .SEED(1), .CHOPPED(1)) chop_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(inp), .inn(inn), .outp(chop_outp), .outn(chop_outn),
    .phase_a(phase_a), .phase_b(phase_b));

  // phases ignored, both high included
  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP), .SEED(2), .CHOPPED(0)) plain_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(inp), .inn(inn), .outp(plain_outp), .outn(plain_outn),
    .phase_a(plain_a), .phase_b(plain_b));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP), .SEED(3), .CHOPPED(1)) hold_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(hold_inp), .inn(hold_inn), .outp(hold_outp), .outn(hold_outn),
    .phase_a(hold_a), .phase_b(hold_b));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP), .SEED(4), .CHOPPED(1)) pd_dut (
    .avdd(avdd), .avss(avss), .ena(pd_ena), .inp(inp), .inn(inn), .outp(pd_outp), .outn(pd_outn),
    .phase_a(pd_a), .phase_b(pd_b));

  real window_sum [0:HALVES-1];
  integer window_count [0:HALVES-1];
  real plain_level;
  real hold_low;
  real hold_high;
  real hold_after;
  real pd_level;
  integer forced_errors;

  // each record samples half a step after the model's update
  task automatic record;
    integer n;
    integer last;
    integer half;
    real y;

    last = $rtoi(HALVES * HALF * CLOCK_NS / (STEP * 1.0e9));
    #(0.5 * STEP * 1.0e9);
    for (n = 0; n < HALVES; n = n + 1) begin
      window_sum[n] = 0.0;
      window_count[n] = 0;
    end
    plain_level = 0.0;
    for (n = 1; n <= last; n = n + 1) begin
      #(STEP * 1.0e9);
      half = cycle / HALF;
      if (half < HALVES && cycle % HALF >= WINDOW_START) begin
        window_sum[half] = window_sum[half] + chop_outp - chop_outn;
        window_count[half] = window_count[half] + 1;
      end
      plain_a = n % 7 < 3;
      plain_b = n % 5 < 3;
      if (n > last - 1000)
        plain_level = plain_level + (plain_outp - plain_outn) / 1000.0;
    end
  endtask

  // phase A, 20 us open with the input reversed half-way, then phase A again
  task automatic hold_record;
    integer n;
    real y;

    #(0.5 * STEP * 1.0e9);
    hold_low = 1.0e30;
    hold_high = -1.0e30;
    hold_after = 0.0;
    for (n = 1; n <= 15000; n = n + 1) begin
      if (n == 5000)
        hold_a = 1'b0;
      if (n == 5500) begin
        hold_inp = 0.5 * VDD - 0.5 * SIGNAL;
        hold_inn = 0.5 * VDD + 0.5 * SIGNAL;
      end
      if (n == 6000)
        hold_a = 1'b1;
      #(STEP * 1.0e9);
      y = hold_outp - hold_outn;
      if (n > 5000 && n < 6000) begin
        hold_low = y < hold_low ? y : hold_low;
        hold_high = y > hold_high ? y : hold_high;
      end
      if (n > 14000)
        hold_after = hold_after + y / 1000.0;
    end
  endtask

  // phases unknown, then phase B, while ena is low; phase B stays after ena rises at 50 us
  task automatic pd_record;
    integer n;

    #(0.5 * STEP * 1.0e9);
    forced_errors = 0;
    pd_level = 0.0;
    for (n = 1; n <= 10000; n = n + 1) begin
      if (n == 500) begin
        pd_a = 1'b0;
        pd_b = 1'b1;
      end
      if (n == 1000) begin
        pd_a = 1'b0;
        pd_b = 1'b0;
      end
      if (n == 1500)
        pd_b = 1'b1;
      if (n == 2500)
        pd_ena = 1'b1;
      #(STEP * 1.0e9);
      if (pd_ena === 1'b0 && pd_dut.chop_state != 1)
        forced_errors = forced_errors + 1;
      if (n > 9000)
        pd_level = pd_level + (pd_outp - pd_outn) / 1000.0;
    end
  endtask

  // phase B to phase A on one edge, as a reset in phase B gives it, with phase_a moved first;
  // half-period 3 is not measured
  task automatic one_edge;
    #(3.0 * HALF * CLOCK_NS + 2000.0);
    force phase_a = 1'b1;
    force phase_b = 1'b0;
    #100.0;
    release phase_a;
    release phase_b;
  endtask

  real a_mean;
  real b_mean;
  real gain;
  integer k;

  initial begin
    fork
      record();
      hold_record();
      pd_record();
      one_edge();
    join

    // the last two pairs
    a_mean = 0.0;
    b_mean = 0.0;
    for (k = HALVES - 4; k < HALVES; k = k + 1) begin
      if (window_count[k] == 0)
        $fatal(1, "model_chop_tb: no samples in half-period %0d", k);
      if (k % 2 == 0)
        a_mean = a_mean + 0.5 * window_sum[k] / window_count[k];
      else
        b_mean = b_mean + 0.5 * window_sum[k] / window_count[k];
    end
    gain = 0.5 * (RF_P / (RIN_P + 2500.0) + RF_N / (RIN_N + 2500.0));

    $display("chop_step_v = %.6e", a_mean - b_mean);
    $display("chop_pair_error_uv = %.6e", 1.0e6 * (0.5 * (a_mean + b_mean) / gain - SIGNAL));
    $display("plain_offset_v = %.6e", plain_level - gain * SIGNAL);
    $display("hold_spread_v = %.3e", hold_high - hold_low);
    $display("hold_after_v = %.6e", hold_after);
    $display("forced_a_errors = %0d", forced_errors);
    $display("pd_phase_b_v = %.6e", pd_level);
    $finish;
  end

endmodule
