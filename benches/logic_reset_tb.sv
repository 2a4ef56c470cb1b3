`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 500.0;

  logic clk = 1'bx, rst_n = 1'bx, ena = 1'bx, chop_en = 1'bx;
  logic [1:0] div = 2'bxx;
  wire phase_a, phase_a_n, phase_b, phase_b_n, chop_phase;

  chop_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ena(ena), .chop_en(chop_en), .div(div),
    .phase_a(phase_a), .phase_a_n(phase_a_n), .phase_b(phase_b), .phase_b_n(phase_b_n),
    .chop_phase(chop_phase)
  );

  string output_names [0:4] = '{"phase_a", "phase_a_n", "phase_b", "phase_b_n", "chop_phase"};
  integer unknowns = 0;
  integer seed = 7;

  function automatic logic [4:0] outputs;
    return {phase_a, phase_a_n, phase_b, phase_b_n, chop_phase};
  endfunction

  // every output bit seen unknown at any of the samples counts once for the case
  logic [4:0] seen;
  integer samples;

  task automatic sample;
    logic [4:0] now;
    now = outputs();
    for (int i = 0; i < 5; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1)
        seen[i] = 1'b1;
    samples++;
  endtask

  task automatic close_case(input string name);
    string bits;
    integer count;
    bits = "";
    count = 0;
    for (int i = 0; i < 5; i++)
      if (seen[i]) begin
        bits = {bits, count == 0 ? "" : " ", output_names[4 - i]};
        count++;
      end
    unknowns += count;
    if (samples == 0)
      $display("FAIL  %s: no samples taken", name);
    else if (count == 0)
      $display("pass  %s: outputs known at %0d samples", name, samples);
    else
      $display("FAIL  %s: %0d unknown (%s) over %0d samples", name, count, bits, samples);
    if (samples == 0)
      unknowns++;
    seen = 5'b0;
    samples = 0;
  endtask

  // inputs as a chip drives them: unknown first, then toggling at random
  bit toggling = 1'b0;

  always @(posedge toggling or negedge toggling) begin
    while (toggling) begin
      #(PERIOD * (0.3 + $urandom(seed) % 7));
      if (toggling) begin
        ena = $urandom(seed) % 2;
        chop_en = $urandom(seed) % 3 != 0;
        if ($urandom(seed) % 5 == 0)
          div = $urandom(seed) % 4;
      end
    end
  end

  bit clock_on = 1'b0;

  initial forever begin
    #(PERIOD / 2);
    if (clock_on)
      clk = clk === 1'b1 ? 1'b0 : 1'b1;
  end

  initial begin
    seen = 5'b0;
    samples = 0;

    // power-up: clock, reset and inputs all unknown, every flip-flop unknown
    #(3 * PERIOD);

    // reset asserted with clk stopped low and the inputs still unknown
    clk = 1'b0;
    #(0.4 * PERIOD);
    rst_n = 1'b0;
    repeat (20) begin
      #(PERIOD / 7);
      sample();
    end
    close_case("reset_clock_stopped");

    // clk starts within reset, inputs unknown, then toggling
    clock_on = 1'b1;
    repeat (10) begin
      @(posedge clk);
      #1;
      sample();
    end
    ena = 1'b0;
    chop_en = 1'b1;
    div = 2'd1;
    toggling = 1'b1;
    repeat (30) begin
      @(posedge clk);
      #(0.6 * PERIOD);
      sample();
    end
    close_case("reset_clock_running");

    // released part-way through a cycle while the inputs toggle
    #(0.2 * PERIOD);
    rst_n = 1'b1;
    repeat (3000) begin
      @(posedge clk);
      #1;
      sample();
      @(negedge clk);
      #1;
      sample();
    end
    close_case("released_clock_running");

    // inputs settled chopping, then clk stopped high and low
    toggling = 1'b0;
    ena = 1'b1;
    chop_en = 1'b1;
    div = 2'd1;
    repeat (200)
      @(posedge clk);
    #1;
    clock_on = 1'b0;
    repeat (20) begin
      #(PERIOD / 3);
      sample();
    end
    clock_on = 1'b1;
    @(negedge clk);
    #1;
    clock_on = 1'b0;
    repeat (20) begin
      #(PERIOD / 3);
      sample();
    end
    close_case("released_clock_stopped");

    // reset again while chopping, with clk stopped, then running
    clock_on = 1'b1;
    repeat (150)
      @(posedge clk);
    #(0.3 * PERIOD);
    clock_on = 1'b0;
    rst_n = 1'b0;
    ena = 1'bx;
    chop_en = 1'bx;
    div = 2'bxx;
    repeat (10) begin
      #(PERIOD / 3);
      sample();
    end
    clock_on = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      sample();
    end
    close_case("reset_while_chopping");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
