`timescale 1ns/1ps
`include "logic_model.svh"

module logic_model_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PERIOD = 500.0;
  localparam real RSRC = 2500.0;
  localparam real STEP = 50.0e-9;
  localparam real IMBALANCE = 2.0e-3;
  localparam integer PAIRS = 8;

  // pair averages must cancel the offset to 0.5 uV at the input, a twentieth of the chopped
  // offset budget; each half must carry the plain model's offset response to within 2%
  localparam real PAIR_BOUND_UV = 0.5;
  localparam real SQUARE_TOLERANCE = 0.02;

  logic clk = 1'b0, rst_n = 1'b0, ena = 1'b0, chop_en = 1'b0;
  logic [1:0] div = 2'd1;
  wire phase_a, phase_a_n, phase_b, phase_b_n, chop_phase;
  real avdd = VDD, avss = 0.0;
  real inp = 0.5 * VDD + 0.5 * IMBALANCE, inn = 0.5 * VDD - 0.5 * IMBALANCE;
  real clean_outp, clean_outn, offset_outp, offset_outn, plain_outp, plain_outn;

  chop_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ena(ena), .chop_en(chop_en), .div(div),
    .phase_a(phase_a), .phase_a_n(phase_a_n), .phase_b(phase_b), .phase_b_n(phase_b_n),
    .chop_phase(chop_phase)
  );

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(STEP), .SEED(1), .CHOPPED(1)) clean_model (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(clean_outp), .outn(clean_outn),
    .phase_a(phase_a), .phase_b(phase_b));

  // the parameter file's offset, taken out of this copy alone
  defparam clean_model.VOS1 = 0.0;

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(STEP), .SEED(1), .CHOPPED(1)) offset_model (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(offset_outp), .outn(offset_outn),
    .phase_a(phase_a), .phase_b(phase_b));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(STEP), .SEED(1), .CHOPPED(0)) plain_model (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(plain_outp), .outn(plain_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  // clk's edges are kept 7 ns off the models' steps, so that no step reads the phases on an edge
  initial begin
    #7;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // the adc's view: the mean of each output over the last quarter of each half-period,
  // sampled at clk's falling edges
  real offset_samples [$];
  real clean_samples [$];
  real plain_samples [$];
  real offset_means [$];
  real clean_means [$];
  real plain_means [$];
  logic half_phases [$];
  integer half_lengths [$];
  logic last_chop_phase = 1'b0;
  bit recording = 1'b0;
  integer closed_halves = 0;

  function automatic real window_mean(input integer which);
    integer count, first;
    real sum;
    count = offset_samples.size();
    first = count - count / 4;
    sum = 0.0;
    for (int i = first; i < count; i++)
      sum += which == 0 ? offset_samples[i] : (which == 1 ? clean_samples[i] : plain_samples[i]);
    return sum / (count - first);
  endfunction

  always @(negedge clk) begin
    if (recording) begin
      if (chop_phase !== last_chop_phase) begin
        offset_means.push_back(window_mean(0));
        clean_means.push_back(window_mean(1));
        plain_means.push_back(window_mean(2));
        half_phases.push_back(last_chop_phase);
        half_lengths.push_back(offset_samples.size());
        offset_samples.delete();
        clean_samples.delete();
        plain_samples.delete();
        closed_halves++;
      end
      offset_samples.push_back(offset_outp - offset_outn);
      clean_samples.push_back(clean_outp - clean_outn);
      plain_samples.push_back(plain_outp - plain_outn);
    end
    last_chop_phase = chop_phase;
  end

  integer failures = 0;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok)
      $display("pass  %s: %s", name, detail);
    else begin
      $display("FAIL  %s: %s", name, detail);
      failures++;
    end
  endtask

  real gain, static_offset, pair_error, worst_pair, square, worst_square;
  integer pairs, halves;
  bit ok;

  initial begin
    #(3.3 * PERIOD);
    rst_n = 1'b1;
    chop_en = 1'b1;
    #(10.3 * PERIOD);
    ena = 1'b1;

    // the record starts with the first phase A, whose window closes the first pair's A half
    wait (chop_phase === 1'b1);
    recording = 1'b1;
    wait (closed_halves == 2 * PAIRS + 1);
    recording = 1'b0;

    // the plain model's offset response, which the chopped one must carry in each half with the
    // chopper's sign
    static_offset = plain_means[plain_means.size() - 1] - clean_means[clean_means.size() - 1];
    gain = (clean_means[1] + clean_means[2]) / (2.0 * IMBALANCE);

    // pairs of an A half then a B half, from the second pair on, after the wake-up
    worst_pair = 0.0;
    worst_square = 0.0;
    pairs = 0;
    halves = 0;
    ok = 1'b1;
    for (int i = 2; i + 1 < offset_means.size(); i += 2) begin
      ok = ok && half_phases[i] == 1'b0 && half_phases[i + 1] == 1'b1;
      pair_error = 0.5 * ((offset_means[i] + offset_means[i + 1]) - (clean_means[i] + clean_means[i + 1])) / gain * 1.0e6;
      if ((pair_error < 0.0 ? -pair_error : pair_error) > (worst_pair < 0.0 ? -worst_pair : worst_pair))
        worst_pair = pair_error;
      pairs++;
    end
    verdict("pair_offset", ok && pairs >= PAIRS - 1 && (worst_pair < 0.0 ? -worst_pair : worst_pair) <= PAIR_BOUND_UV,
      $sformatf("%0d pairs, worst pair average %.6f uV from the offset-free model at the input (bound %.1f uV), offset %.1f uV",
        pairs, worst_pair, PAIR_BOUND_UV, VOS1 * 1.0e6));

    ok = (static_offset < 0.0 ? -static_offset : static_offset) > 10.0 * VOS1;
    for (int i = 2; i < offset_means.size(); i++) begin
      square = (offset_means[i] - clean_means[i]) * (half_phases[i] ? -1.0 : 1.0) / static_offset - 1.0;
      if ((square < 0.0 ? -square : square) > (worst_square < 0.0 ? -worst_square : worst_square))
        worst_square = square;
      halves++;
    end
    verdict("square_wave", ok && halves >= 2 * PAIRS - 2 && (worst_square < 0.0 ? -worst_square : worst_square) <= SQUARE_TOLERANCE,
      $sformatf("%0d halves, each within %.3f%% of +-%.3f mV (the plain model's offset response), tolerance %.0f%%",
        halves, 100.0 * worst_square, 1.0e3 * static_offset, 100.0 * SQUARE_TOLERANCE));

    ok = half_lengths.size() > 2;
    for (int i = 1; i < half_lengths.size(); i++)
      ok = ok && half_lengths[i] == 93;
    verdict("model_half_period", ok, $sformatf("%0d halves of 93 cycles after the first, gain %.2f", half_lengths.size() - 1, gain));

    $display("pair_error_uv = %.6f", worst_pair);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5.0e6);
    $display("FAIL  model_timeout: fewer than %0d pairs in 5 ms", PAIRS);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
