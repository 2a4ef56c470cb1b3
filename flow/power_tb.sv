`timescale 1ns/1ps

module power_tb;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0, rst_n = 1'b0, ena = 1'b0, chop_en = 1'b0;
  logic [1:0] div = 2'd1;
  wire phase_a, phase_a_n, phase_b, phase_b_n, chop_phase;

  chop_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ena(ena), .chop_en(chop_en), .div(div),
    .phase_a(phase_a), .phase_a_n(phase_a_n), .phase_b(phase_b), .phase_b_n(phase_b_n),
    .chop_phase(chop_phase)
  );

  always #(PERIOD / 2) clk = ~clk;

  integer changes = 0;
  always @(posedge chop_phase)
    changes++;

  // chopping at 2 MHz with div = 1; the record runs from the second rise of chop_phase to the
  // sixth, four chopping periods
  realtime start;

  initial begin
    #(3.3 * PERIOD);
    rst_n = 1'b1;
    ena = 1'b1;
    chop_en = 1'b1;
    wait (changes == 2);
    start = $realtime;
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    fork
      wait (changes == 6);
      #(10 * 93 * PERIOD);
    join_any
    $dumpflush;
    if (changes != 6)
      $fatal(1, "power_tb: %0d rises of chop_phase, 6 expected", changes);
    $display("record = %0.1f us", ($realtime - start) / 1000.0);
    $finish;
  end

endmodule
