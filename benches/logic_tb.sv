`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0, rst_n = 1'b0, ena = 1'b0, chop_en = 1'b0;
  logic [1:0] div = 2'd1;
  wire phase_a, phase_a_n, phase_b, phase_b_n, chop_phase;

  chop_ctrl dut (.*);

  // checks and their counts
  localparam integer OVERLAP = 0, COMPLEMENTS = 1, UNKNOWN = 2, DEAD_TIME = 3, CHOP_PHASE = 4,
    HALF_PERIOD = 5, FIRST_PHASE_A = 6, HOLD = 7, CLOCK_GATE = 8, STOP_IN_B = 9, CLOCK_STOP = 10,
    RESET_IN_B = 11, DIV_CHANGE = 12, CUT_HALF = 13, RESTART = 14, DEAD_STOP = 15, CHECKS = 16;

  string names [0:CHECKS-1];
  integer checked [0:CHECKS-1];
  integer missed [0:CHECKS-1];
  string first_miss [0:CHECKS-1];

  initial begin
    names[OVERLAP] = "overlap";
    names[COMPLEMENTS] = "complements";
    names[UNKNOWN] = "unknown_outputs";
    names[DEAD_TIME] = "dead_time";
    names[CHOP_PHASE] = "chop_phase";
    names[HALF_PERIOD] = "half_period";
    names[FIRST_PHASE_A] = "first_phase_a";
    names[HOLD] = "hold";
    names[CLOCK_GATE] = "clock_gate";
    names[STOP_IN_B] = "stop_in_phase_b";
    names[CLOCK_STOP] = "clock_stop";
    names[RESET_IN_B] = "reset_in_phase_b";
    names[DIV_CHANGE] = "div_change";
    names[CUT_HALF] = "cut_half";
    names[RESTART] = "restart";
    names[DEAD_STOP] = "clock_stop_in_dead_cycle";
    for (int i = 0; i < CHECKS; i++) begin
      checked[i] = 0;
      missed[i] = 0;
      first_miss[i] = "";
    end
  end

  function automatic void check(input integer which, input bit ok, input string detail);
    checked[which]++;
    if (!ok) begin
      if (missed[which] == 0)
        first_miss[which] = $sformatf("%s at %0.1f ns", detail, $realtime);
      missed[which]++;
    end
  endfunction

  // clock, which a test can stop in either state
  bit clock_on = 1'b1;

  initial forever begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  // returns just after the edge, so that inputs changed next never race the block's flip-flops
  task automatic edges(input integer count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // gated clock edges
  integer gated_edges = 0;
  always @(posedge dut.gated_clk)
    gated_edges++;

  // continuous checks
  bit armed = 1'b0;

  always @(phase_a or phase_b)
    check(OVERLAP, !(phase_a === 1'b1 && phase_b === 1'b1), "phase_a and phase_b both high");

  always @(phase_a or phase_a_n or phase_b or phase_b_n or chop_phase) begin
    #0.1;
    if (armed) begin
      check(COMPLEMENTS, phase_a_n === ~phase_a && phase_b_n === ~phase_b,
        $sformatf("phase_a %b phase_a_n %b phase_b %b phase_b_n %b", phase_a, phase_a_n, phase_b, phase_b_n));
      check(UNKNOWN, ^{phase_a, phase_a_n, phase_b, phase_b_n, chop_phase} !== 1'bx,
        $sformatf("outputs %b", {phase_a, phase_a_n, phase_b, phase_b_n, chop_phase}));
    end
  end

  // each rising edge of clk samples the cycle that it ends; a dead time must last exactly one
  // cycle, and chop_phase must follow the phase that it belongs to
  integer dead_cycles = 0, cycles_in_half = 0, cycles_active = 0;
  logic last_active_b = 1'bx, last_chop_phase = 1'bx, dead_chop_phase = 1'bx;
  bit reset_seen = 1'b1;
  integer half_lengths [$];
  integer active_lengths [$];

  always @(negedge rst_n)
    reset_seen = 1'b1;

  always @(posedge clk) begin
    if (reset_seen) begin
      dead_cycles = 0;
      cycles_in_half = 0;
      cycles_active = 0;
      last_active_b = 1'bx;
      last_chop_phase = chop_phase;
      dead_chop_phase = 1'bx;
      if (rst_n === 1'b1)
        reset_seen = 1'b0;
    end else if (!phase_a && !phase_b) begin
      if (dead_cycles == 0 && last_active_b !== 1'bx) begin
        check(CHOP_PHASE, chop_phase === ~last_active_b,
          $sformatf("chop_phase %b in the dead cycle after phase %s", chop_phase, last_active_b ? "B" : "A"));
        active_lengths.push_back(cycles_active);
      end else if (dead_cycles > 0) begin
        check(CHOP_PHASE, chop_phase === dead_chop_phase, "chop_phase changed within a dead time");
      end
      dead_chop_phase = chop_phase;
      dead_cycles++;
      cycles_active = 0;
    end else begin
      check(CHOP_PHASE, chop_phase === phase_b, $sformatf("chop_phase %b in phase %s", chop_phase, phase_b ? "B" : "A"));
      if (dead_cycles > 0) begin
        check(DEAD_TIME, dead_cycles == 1, $sformatf("dead time of %0d cycles", dead_cycles));
        check(CHOP_PHASE, !(dead_chop_phase === 1'b0 && phase_b), "phase B after a dead cycle with chop_phase low");
      end else if (last_active_b !== 1'bx) begin
        check(DEAD_TIME, last_active_b === phase_b, "change of phase with no dead cycle");
      end
      last_active_b = phase_b;
      dead_cycles = 0;
      cycles_active++;
    end
    if (!reset_seen) begin
      if (chop_phase !== last_chop_phase) begin
        half_lengths.push_back(cycles_in_half);
        cycles_in_half = 0;
      end
      cycles_in_half++;
      last_chop_phase = chop_phase;
    end
  end

  // Icarus cannot pass a queue to a function, so each list has its own
  function automatic string listed_half_lengths;
    string text;
    text = "";
    foreach (half_lengths[i])
      text = {text, i == 0 ? "" : " ", $sformatf("%0d", half_lengths[i])};
    return {"{", text, "}"};
  endfunction

  function automatic string listed_active_lengths;
    string text;
    text = "";
    foreach (active_lengths[i])
      text = {text, i == 0 ? "" : " ", $sformatf("%0d", active_lengths[i])};
    return {"{", text, "}"};
  endfunction

  function automatic integer half(input logic [1:0] select);
    case (select)
      2'd0: return 46;
      2'd1: return 93;
      2'd2: return 186;
      default: return 372;
    endcase
  endfunction

  task automatic clear_lengths;
    half_lengths.delete();
    active_lengths.delete();
  endtask

  // held phase A, checked just after the edge by which the block must have reached it
  task automatic expect_held(input integer which, input string context_text);
    #1;
    check(which, phase_a === 1'b1 && phase_b === 1'b0 && chop_phase === 1'b0 && dut.held === 1'b1,
      $sformatf("%s: phase_a %b phase_b %b chop_phase %b", context_text, phase_a, phase_b, chop_phase));
  endtask

  // the state after a quiet stretch while ena or chop_en is low
  task automatic expect_quiet(input integer cycles, input string context_text);
    integer start;
    start = gated_edges;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      check(HOLD, phase_a === 1'b1 && phase_b === 1'b0 && chop_phase === 1'b0 && dut.count === 9'd0,
        $sformatf("%s: phase_a %b phase_b %b chop_phase %b count %0d", context_text, phase_a, phase_b,
          chop_phase, dut.count));
    end
    check(CLOCK_GATE, gated_edges == start, $sformatf("%s: %0d gated edges while idle", context_text, gated_edges - start));
  endtask

  // raises ena or chop_en part-way through a cycle, the other being high already, and counts rising
  // edges of clk to the end of the first phase A, which must come N + 2 edges later (two for the
  // synchroniser, then N)
  task automatic start_and_time(input bit by_ena, input string context_text);
    integer count;
    #(0.3 * PERIOD);
    if (by_ena)
      ena = 1'b1;
    else
      chop_en = 1'b1;
    count = 0;
    while (phase_a === 1'b1 && count < 1000) begin
      @(posedge clk);
      #1;
      count++;
    end
    check(FIRST_PHASE_A, count == half(div) + 2,
      $sformatf("%s: phase A ended %0d edges after %s rose, N = %0d", context_text, count,
        by_ena ? "ena" : "chop_en", half(div)));
  endtask

  integer expected_lengths [$];
  integer position, fraction_index, start_edges, input_index;
  real fraction;
  bit ok;

  initial begin
    // reset with the clock running, inputs low
    #(3.3 * PERIOD);
    #1;
    check(UNKNOWN, phase_a === 1'b1 && phase_b === 1'b0 && chop_phase === 1'b0 && phase_a_n === 1'b0 && phase_b_n === 1'b1,
      "outputs not in phase A while rst_n is low");
    armed = 1'b1;
    rst_n = 1'b1;
    edges(4);
    expect_quiet(20, "after reset, ena and chop_en low");

    // half-period for every div
    ena = 1'b1;
    expect_quiet(10, "ena high, chop_en low");
    for (int select = 0; select < 4; select++) begin
      div = select[1:0];
      ena = select % 2 == 0;
      chop_en = select % 2 == 1;
      edges(4);
      clear_lengths();
      start_and_time(select % 2 == 1, $sformatf("div %0d", select));
      edges(5 * half(div));
      // the first entries of both lists run from before the start
      ok = half_lengths.size() >= 5 && active_lengths.size() >= 4;
      for (int i = 1; i < half_lengths.size(); i++)
        ok = ok && half_lengths[i] == half(div);
      for (int i = 1; i < active_lengths.size(); i++)
        ok = ok && active_lengths[i] == half(div) - 1;
      check(HALF_PERIOD, ok, $sformatf("div %0d: half-periods %s, active lengths %s", select, listed_half_lengths(), listed_active_lengths()));
      check(CLOCK_GATE, gated_edges > 0, "the gated clock never ran");
    end

    // ena and chop_en falling during phase B, in either half of the cycle, then held
    for (int stop_case = 0; stop_case < 4; stop_case++) begin
      input_index = stop_case % 2;
      div = 2'd0;
      chop_en = 1'b0;
      ena = 1'b1;
      edges(4);
      start_and_time(1'b0, "before a fall in phase B");
      wait (phase_b === 1'b1);
      clear_lengths();
      edges(10);
      #((stop_case < 2 ? 0.7 : 0.2) * PERIOD);
      if (input_index == 0)
        ena = 1'b0;
      else
        chop_en = 1'b0;
      @(posedge clk);
      #1;
      check(STOP_IN_B, phase_b === 1'b1, "phase B ended at the first edge after the fall");
      @(posedge clk);
      #1;
      check(STOP_IN_B, phase_b === 1'b0 && phase_a === 1'b0 && chop_phase === 1'b0,
        $sformatf("second edge: phase_a %b phase_b %b chop_phase %b, a dead cycle expected", phase_a, phase_b, chop_phase));
      @(posedge clk);
      expect_held(STOP_IN_B, input_index == 0 ? "ena fell in phase B" : "chop_en fell in phase B");

      // the cut half is marked only by chop_phase falling with phase B, after the dead cycle
      // ahead of it and twelve cycles of phase B
      check(CUT_HALF, half_lengths.size() == 1 && half_lengths[0] == 13,
        $sformatf("%s fell 10 cycles into phase B: chop_phase high for %s cycles, 13 expected, N = %0d",
          input_index == 0 ? "ena" : "chop_en", listed_half_lengths(), half(div)));
      expect_quiet(3 * half(div), input_index == 0 ? "ena low" : "chop_en low");
      ena = 1'b1;
      chop_en = 1'b1;
      edges(2 * half(div));
    end

    // a fall of ena or chop_en at every count of two half-periods, at two points within the cycle;
    // clk then stops after three rising edges, high or low, and the outputs must be in held phase A
    div = 2'd0;
    for (position = 0; position < 2 * half(div); position++) begin
      for (fraction_index = 0; fraction_index < 2; fraction_index++) begin
        fraction = fraction_index == 0 ? 0.2 : 0.7;
        chop_en = 1'b0;
        ena = 1'b1;
        edges(4);
        start_and_time(1'b0, "before a stop");
        wait (phase_b === 1'b1);
        wait (phase_a === 1'b1);
        edges(position);
        #(fraction * PERIOD);
        if ((position + fraction_index) % 2 == 0)
          chop_en = 1'b0;
        else
          ena = 1'b0;
        edges(3);
        expect_held(CLOCK_STOP, $sformatf("third edge after the fall, %0d cycles into the pair", position));
        if (fraction_index == 1)
          @(negedge clk);
        clock_on = 1'b0;
        #1;
        start_edges = gated_edges;
        #(20 * PERIOD);
        expect_held(CLOCK_STOP, $sformatf("clock stopped %s, %0d cycles into the pair", fraction_index ? "low" : "high", position));
        check(CLOCK_STOP, gated_edges == start_edges, "gated clock moved while clk was stopped");
        clock_on = 1'b1;
        expect_quiet(5, "clock restarted");
      end
    end

    // ena or chop_en low for one to four cycles from every count of a pair, so that the rise
    // lands at every count, in the dead cycle and in held phase A
    div = 2'd0;
    for (position = 0; position < 2 * half(div); position++) begin
      for (int gap = 1; gap <= 4; gap++) begin
        input_index = (position + gap) % 2;
        chop_en = 1'b0;
        ena = 1'b1;
        edges(4);
        start_and_time(1'b0, "before a restart");
        wait (phase_b === 1'b1);
        wait (phase_a === 1'b1);
        edges(position);
        #(0.3 * PERIOD);
        if (input_index == 0)
          ena = 1'b0;
        else
          chop_en = 1'b0;
        edges(gap);
        #(0.3 * PERIOD);
        ena = 1'b1;
        chop_en = 1'b1;

        // chop_phase must next rise within N + 2 edges of the rise, and the halves after that
        // are full; a rise in the dead cycle ahead of phase B leaves chop_phase high for that
        // cycle alone, a cut half of no length
        start_edges = 0;
        ok = chop_phase === 1'b0;
        while (start_edges < 1000) begin
          @(posedge clk);
          #1;
          start_edges++;
          if (chop_phase === 1'b0)
            ok = 1'b1;
          else if (ok && chop_phase === 1'b1)
            break;
        end
        clear_lengths();
        edges(3 * half(div) + 2);
        ok = start_edges <= half(div) + 2 && half_lengths.size() >= 3;
        for (int i = 1; i < half_lengths.size(); i++)
          ok = ok && half_lengths[i] == half(div);
        check(RESTART, ok, $sformatf("%s low for %0d cycles from %0d cycles into the pair: chop_phase rose %0d edges after the rise, then half-periods %s",
          input_index == 0 ? "ena" : "chop_en", gap, position, start_edges, listed_half_lengths()));
      end
    end

    // clk stopped high and low in the dead cycle after each phase, then restarted
    div = 2'd0;
    chop_en = 1'b0;
    ena = 1'b1;
    edges(4);
    start_and_time(1'b0, "before a stop in a dead cycle");
    for (int stop_case = 0; stop_case < 4; stop_case++) begin
      logic [4:0] held_outputs;
      if (stop_case % 2 == 0) begin
        wait (phase_a === 1'b1);
        wait (phase_a === 1'b0);
      end else begin
        wait (phase_b === 1'b1);
        wait (phase_b === 1'b0);
      end
      clear_lengths();
      if (stop_case >= 2)
        @(negedge clk);
      clock_on = 1'b0;
      #1;
      held_outputs = {phase_a, phase_a_n, phase_b, phase_b_n, chop_phase};
      start_edges = gated_edges;
      #(40 * PERIOD);
      check(DEAD_STOP, {phase_a, phase_a_n, phase_b, phase_b_n, chop_phase} === held_outputs && !phase_a && !phase_b
        && gated_edges == start_edges,
        $sformatf("clock stopped %s after phase %s: outputs %b, then %b, %0d gated edges", stop_case >= 2 ? "low" : "high",
          stop_case % 2 ? "B" : "A", held_outputs, {phase_a, phase_a_n, phase_b, phase_b_n, chop_phase}, gated_edges - start_edges));
      clock_on = 1'b1;
      edges(2 * half(div) + 2);
      ok = half_lengths.size() >= 2;
      for (int i = 0; i < half_lengths.size(); i++)
        ok = ok && half_lengths[i] == half(div);
      check(DEAD_STOP, ok, $sformatf("after the stop: half-periods %s, N = %0d", listed_half_lengths(), half(div)));
    end

    // reset during phase B, with the clock running and with it stopped
    for (int stopped = 0; stopped < 2; stopped++) begin
      div = 2'd0;
      ena = 1'b1;
      chop_en = 1'b0;
      edges(4);
      start_and_time(1'b0, "before a reset");
      wait (phase_b === 1'b1);
      edges(7);
      #(0.4 * PERIOD);
      if (stopped)
        clock_on = 1'b0;
      rst_n = 1'b0;
      #1;
      check(RESET_IN_B, phase_a === 1'b1 && phase_b === 1'b0 && chop_phase === 1'b0 && phase_a_n === 1'b0 && phase_b_n === 1'b1,
        $sformatf("in reset: phase_a %b phase_b %b chop_phase %b", phase_a, phase_b, chop_phase));
      #(10 * PERIOD);
      check(RESET_IN_B, phase_a === 1'b1 && phase_b === 1'b0 && chop_phase === 1'b0, "phase A not held in reset");
      clock_on = 1'b1;
      if (!stopped)
        expect_quiet(4, "in reset");
      #(0.3 * PERIOD);
      rst_n = 1'b1;

      // released with ena and chop_en high: two edges for the reset synchroniser, two for the
      // input synchronisers, then N cycles of phase A
      start_edges = 0;
      while (phase_a === 1'b1 && start_edges < 1000) begin
        @(posedge clk);
        #1;
        start_edges++;
      end
      check(RESET_IN_B, start_edges == half(div) + 4,
        $sformatf("phase A ended %0d edges after the release, %0d expected", start_edges, half(div) + 4));
    end

    // a change of div part-way through a count waits for the next phase change
    div = 2'd1;
    chop_en = 1'b0;
    edges(4);
    clear_lengths();
    start_and_time(1'b0, "before a change of div");
    wait (phase_b === 1'b1);
    edges(30);
    #(0.6 * PERIOD);
    div = 2'd3;
    wait (phase_a === 1'b1);
    edges(200);
    #(0.2 * PERIOD);
    div = 2'd0;
    edges(372 + 2 * 46 + 5);
    expected_lengths = '{93, 372, 46, 46};
    ok = half_lengths.size() > expected_lengths.size();
    for (int i = 0; i < expected_lengths.size() && ok; i++)
      ok = half_lengths[i + 1] == expected_lengths[i];
    check(DIV_CHANGE, ok, $sformatf("half-periods %s, expected 93 372 46 46 after the first", listed_half_lengths()));

    // a change in the dead cycle just after a phase change, which has already loaded its count;
    // the first entry is the phase A half ending at that change
    wait (chop_phase === 1'b0);
    wait (chop_phase === 1'b1);
    #(0.5 * PERIOD);
    clear_lengths();
    div = 2'd1;
    edges(46 + 93 + 5);
    ok = half_lengths.size() >= 3 && half_lengths[1] == 46 && half_lengths[2] == 93;
    check(DIV_CHANGE, ok, $sformatf("change in a dead cycle: half-periods %s, expected 46 then 93 after the first", listed_half_lengths()));

    // div from 0 to 1 at every count of a pair. A half's count is loaded at the dead edge that
    // starts it, two edges after the change at the earliest, so a change in the last cycle
    // before a dead edge, or in the dead cycle itself, leaves one more half of 46
    for (position = 0; position < 2 * half(2'd0); position++) begin
      div = 2'd0;
      chop_en = 1'b0;
      ena = 1'b1;
      edges(4);
      start_and_time(1'b0, "before a change of div");
      wait (phase_b === 1'b1);
      wait (phase_a === 1'b1);
      edges(position);
      #(0.3 * PERIOD);
      div = 2'd1;
      clear_lengths();
      edges(2 * half(2'd1) + 2 * half(2'd0) + 5);
      ok = half_lengths.size() >= 3 && half_lengths[0] == half(2'd0) && half_lengths[2] == half(2'd1);
      if (position % half(2'd0) >= half(2'd0) - 2)
        ok = ok && half_lengths[1] == half(2'd0);
      else
        ok = ok && half_lengths[1] == half(2'd1);
      check(DIV_CHANGE, ok, $sformatf("div 0 to 1 at %0d cycles into the pair: half-periods %s", position, listed_half_lengths()));
    end

    report();
  end

  task automatic report;
    integer failures;
    failures = 0;
    for (int i = 0; i < CHECKS; i++) begin
      if (checked[i] == 0) begin
        $display("FAIL  %s: never checked", names[i]);
        failures++;
      end else if (missed[i] == 0) begin
        $display("pass  %s: %0d checks", names[i], checked[i]);
      end else begin
        $display("FAIL  %s: %0d of %0d checks missed, first: %s", names[i], missed[i], checked[i], first_miss[i]);
        failures++;
      end
    end
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "logic_tb: %0d failed", failures);
    $finish;
  endtask

  initial begin
    #(300.0e6);
    $display("FAIL  timeout: the testbench did not finish");
    $display("failures = 1");
    $fatal(1, "logic_tb: timeout");
  end

endmodule
