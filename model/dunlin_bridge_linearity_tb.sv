`timescale 1ns/1ps
`include "model_params.svh"

module dunlin_bridge_linearity_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PI = 3.141592653589793;
  localparam real STEP = 1.0e-6;
  localparam integer POINTS = 61;
  localparam real SPAN = 15.0e-3;
  localparam integer HOLD = 400;
  localparam integer AVERAGE = 100;

  real avdd = VDD;
  real avss = 0.0;
  logic ena = 1'b1;
  real inp = 0.5 * VDD, inn = 0.5 * VDD, outp, outn;

  // the settled transfer is wanted, so the noise is left out
  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .STEP(STEP), .SEED(1)) dut (.avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .phase_a(1'b1), .phase_b(1'b0));

  real imbalance [0:POINTS-1];
  real settled [0:POINTS-1];
  real sum_x, sum_y, sum_xx, sum_xy, slope, offset, deviation, worst, full_scale;
  integer point;
  integer n;
  integer listing;
  string table_path;

  initial begin
    #(0.5 * STEP * 1.0e9);

    // sweep, each point held long enough to settle
    for (point = 0; point < POINTS; point = point + 1) begin
      imbalance[point] = -SPAN + 2.0 * SPAN * point / (POINTS - 1);
      inp = 0.5 * VDD + 0.5 * imbalance[point];
      inn = 0.5 * VDD - 0.5 * imbalance[point];
      settled[point] = 0.0;
      for (n = 1; n <= HOLD; n = n + 1) begin
        #(STEP * 1.0e9);
        if (n > HOLD - AVERAGE)
          settled[point] = settled[point] + (outp - outn) / AVERAGE;
      end
    end

    // least-squares line
    sum_x = 0.0; sum_y = 0.0; sum_xx = 0.0; sum_xy = 0.0;
    for (point = 0; point < POINTS; point = point + 1) begin
      sum_x = sum_x + imbalance[point];
      sum_y = sum_y + settled[point];
      sum_xx = sum_xx + imbalance[point] ** 2;
      sum_xy = sum_xy + imbalance[point] * settled[point];
    end
    slope = (POINTS * sum_xy - sum_x * sum_y) / (POINTS * sum_xx - sum_x ** 2);
    offset = (sum_y - slope * sum_x) / POINTS;
    full_scale = 2.0 * SPAN * slope;
    if (!(slope > 0.0))
      $fatal(1, "dunlin_bridge_linearity_tb: fitted gain %g is not positive", slope);

    // deviation from the line, in percent of the fitted output span
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "dunlin_bridge_linearity_tb: no +table=FILE given");
    listing = $fopen(table_path, "w");
    if (listing == 0)
      $fatal(1, "dunlin_bridge_linearity_tb: cannot write %s", table_path);
    $fdisplay(listing, "# imbalance_mv output_v deviation_pct");
    worst = 0.0;
    for (point = 0; point < POINTS; point = point + 1) begin
      deviation = 100.0 * (settled[point] - offset - slope * imbalance[point]) / full_scale;
      worst = deviation * deviation > worst * worst ? deviation : worst;
      $fdisplay(listing, "%8.3f %12.6f %12.3e", imbalance[point] * 1.0e3, settled[point], deviation);
    end
    $fclose(listing);

    $display("linearity_points = %0d", POINTS);
    $display("linearity_gain = %.5f", slope);
    $display("linearity_gain_db = %.5f", 20.0 * $log10(slope));
    $display("linearity_offset_mv = %.5f", offset * 1.0e3);
    $display("linearity_error_pct = %.3e", worst < 0.0 ? -worst : worst);
    $finish;
  end

endmodule
