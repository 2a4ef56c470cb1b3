`timescale 1ns/1ps

module chop_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ena,
  input  logic       chop_en,
  input  logic [1:0] div,
  output logic       phase_a,
  output logic       phase_a_n,
  output logic       phase_b,
  output logic       phase_b_n,
  output logic       chop_phase
);

  // reset synchroniser
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // ena, chop_en and div synchronisers
  logic ena_meta, chop_en_meta, ena_sync, chop_en_sync;
  logic [1:0] div_meta, div_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      ena_meta <= 1'b0;
      chop_en_meta <= 1'b0;
      div_meta <= 2'd1;
    end else begin
      ena_meta <= ena;
      chop_en_meta <= chop_en;
      div_meta <= div;
    end

  // the second stage takes the falling edge, so that a fall of ena or chop_en during phase B
  // reaches held phase A at the third rising edge of clk; half a period (238 ns at 2.1 MHz) is
  // still left to resolve metastability
  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      ena_sync <= 1'b0;
      chop_en_sync <= 1'b0;
      div_sync <= 2'd1;
    end else begin
      ena_sync <= ena_meta;
      chop_en_sync <= chop_en_meta;
      div_sync <= div_meta;
    end

  logic run;
  assign run = ena_sync & chop_en_sync;

  // clock gate
  logic held, gated_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK(gated_clk),
    .GATE(run | ~held),
    .CLK(clk)
  );

  // half-period length, loaded at every phase change
  // N = 93 at 1.9 MHz to 2.1 MHz, scaled for 1 MHz, 4 MHz and 8 MHz clocks; a power of two
  // cannot meet both ends of the clock range (the first pair after ena ends 2N + 1 cycles
  // later, within 100 us at 1.9 MHz, and the adc's window opens late enough at 2.1 MHz)
  logic [8:0] count, count_last;

  always_comb
    case (div_sync)
      2'd0: count_last = 9'd45;
      2'd1: count_last = 9'd92;
      2'd2: count_last = 9'd185;
      default: count_last = 9'd371;
    endcase

  // phases and divider
  always_ff @(posedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      phase_a <= 1'b1;
      phase_b <= 1'b0;
      chop_phase <= 1'b0;
      count <= 9'd0;
      held <= 1'b1;
    end else if (!run) begin
      // out of phase B through a dead cycle, then phase A held with the divider at zero; the dead
      // cycle loads a full count in case run returns during it and starts a phase A half
      chop_phase <= 1'b0;
      if (phase_b) begin
        phase_b <= 1'b0;
        count <= count_last;
      end else begin
        phase_a <= 1'b1;
        count <= 9'd0;
        held <= 1'b1;
      end
    end else if (held) begin
      // the first phase A is already on and runs N cycles from here
      held <= 1'b0;
      count <= count_last;
    end else if (!phase_a && !phase_b) begin
      phase_a <= ~chop_phase;
      phase_b <= chop_phase;
      count <= count - 9'd1;
    end else if (count == 9'd0) begin
      phase_a <= 1'b0;
      phase_b <= 1'b0;
      chop_phase <= ~chop_phase;
      count <= count_last;
    end else begin
      count <= count - 9'd1;
    end

  assign phase_a_n = ~phase_a;
  assign phase_b_n = ~phase_b;

endmodule
