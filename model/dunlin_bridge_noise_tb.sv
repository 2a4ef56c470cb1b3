`timescale 1ns/1ps
`include "model_params.svh"

module dunlin_bridge_noise_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PI = 3.141592653589793;
  localparam real STEP = 1.0e-3;
  localparam real SIGNAL = 5.0e-3;
  localparam integer RECORD = 524288;
  localparam integer SEGMENT = 32768;
  localparam integer BANDS = 11;

  real avdd = VDD;
  real avss = 0.0;
  logic ena = 1'b1;
  real inp = 0.5 * VDD, inn = 0.5 * VDD, outp, outn;
  real level_inp = 0.5 * VDD, level_inn = 0.5 * VDD, level_outp, level_outn;

  dunlin_bridge #(`MODEL_PARAMETERS, .STEP(STEP), .EN_WHITE(EN_WHITE), .SEED(7)) dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .phase_a(1'b1), .phase_b(1'b0));

  // a noiseless copy gives the gain that refers the record to the input
  dunlin_bridge #(`MODEL_PARAMETERS, .STEP(STEP), .EN_WHITE(0.0), .SEED(8)) level_dut (
    .avdd(avdd), .avss(avss), .ena(ena), .inp(level_inp), .inn(level_inn), .outp(level_outp), .outn(level_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  real record [0:RECORD-1];
  real spectrum_re [0:SEGMENT-1];
  real spectrum_im [0:SEGMENT-1];
  real density [0:SEGMENT/2];

  real band_edge [0:BANDS];
  real gain;

  `include "spectrum.svh"

  task automatic measure_gain;
    real plus;
    real minus;
    integer n;

    plus = 0.0;
    minus = 0.0;
    #(0.5 * STEP * 1.0e9);
    level_inp = 0.5 * VDD + 0.5 * SIGNAL;
    level_inn = 0.5 * VDD - 0.5 * SIGNAL;
    for (n = 1; n <= 100; n = n + 1) begin
      #(STEP * 1.0e9);
      if (n > 50)
        plus = plus + (level_outp - level_outn) / 50.0;
    end
    level_inp = 0.5 * VDD - 0.5 * SIGNAL;
    level_inn = 0.5 * VDD + 0.5 * SIGNAL;
    for (n = 1; n <= 100; n = n + 1) begin
      #(STEP * 1.0e9);
      if (n > 50)
        minus = minus + (level_outp - level_outn) / 50.0;
    end
    disable level_dut.stepping;
    gain = (plus - minus) / (2.0 * SIGNAL);
    if (!(gain > 1.0))
      $fatal(1, "dunlin_bridge_noise_tb: gain %g is not above one", gain);
  endtask

  task automatic take_record;
    integer n;

    #(0.5 * STEP * 1.0e9);
    for (n = 1; n <= RECORD + 16; n = n + 1) begin
      #(STEP * 1.0e9);
      if (n > 16)
        record[n - 17] = outp - outn;
    end
    disable dut.stepping;
  endtask

  // welch estimate: hann-windowed segments with half overlap, one-sided, referred to the input
  task automatic estimate_density(output integer segments);
    real mean;
    real window;
    integer start;
    integer n;

    for (n = 0; n <= SEGMENT / 2; n = n + 1)
      density[n] = 0.0;
    segments = 0;
    for (start = 0; start + SEGMENT <= RECORD; start = start + SEGMENT / 2) begin
      mean = 0.0;
      for (n = 0; n < SEGMENT; n = n + 1)
        mean = mean + record[start + n] / SEGMENT;
      for (n = 0; n < SEGMENT; n = n + 1) begin
        window = $sqrt(8.0 / 3.0) * (0.5 - 0.5 * $cos(2.0 * PI * n / SEGMENT));
        spectrum_re[n] = (record[start + n] - mean) * window / gain;
        spectrum_im[n] = 0.0;
      end
      fft(SEGMENT);
      for (n = 1; n <= SEGMENT / 2; n = n + 1)
        density[n] = density[n] + 2.0 * STEP * (spectrum_re[n] ** 2 + spectrum_im[n] ** 2) / SEGMENT;
      segments = segments + 1;
    end
    for (n = 1; n <= SEGMENT / 2; n = n + 1)
      density[n] = density[n] / segments;
  endtask

  function automatic real expected_density(input real frequency);
    expected_density = EN_WHITE ** 2 * (1.0 + FC_HZ / frequency);
  endfunction

  real resolution;
  real frequency;
  real measured;
  real expected;
  real band_power;
  real band_expected;
  real ratio;
  real worst;
  integer segments;
  integer bin_count;
  integer band;
  integer n;
  integer listing;
  string table_path;

  initial begin
    band_edge[0] = 0.05; band_edge[1] = 0.1; band_edge[2] = 0.2; band_edge[3] = 0.5;
    band_edge[4] = 1.0; band_edge[5] = 2.0; band_edge[6] = 5.0; band_edge[7] = 10.0;
    band_edge[8] = 20.0; band_edge[9] = 50.0; band_edge[10] = 100.0; band_edge[11] = 200.0;

    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "dunlin_bridge_noise_tb: no +table=FILE given");
    if (!(EN_WHITE > 0.0))
      $fatal(1, "dunlin_bridge_noise_tb: EN_WHITE is zero, so there is nothing to record");

    fork
      measure_gain();
      take_record();
    join
    estimate_density(segments);
    resolution = 1.0 / (SEGMENT * STEP);

    // rms over 0.5 Hz to 100 Hz against the integral of en^2(f) over the same bin_count
    band_power = 0.0;
    band_expected = 0.0;
    for (n = 1; n <= SEGMENT / 2; n = n + 1) begin
      frequency = n * resolution;
      if (frequency >= 0.5 && frequency <= 100.0) begin
        band_power = band_power + density[n] * resolution;
        band_expected = band_expected + expected_density(frequency) * resolution;
      end
    end

    // density in bands, each the mean over its bin_count
    listing = $fopen(table_path, "w");
    if (listing == 0)
      $fatal(1, "dunlin_bridge_noise_tb: cannot write %s", table_path);
    $fdisplay(listing, "# low_hz high_hz bins measured_nv_rthz expected_nv_rthz ratio");
    worst = 1.0;
    for (band = 0; band < BANDS; band = band + 1) begin
      measured = 0.0;
      expected = 0.0;
      bin_count = 0;
      for (n = 1; n <= SEGMENT / 2; n = n + 1) begin
        frequency = n * resolution;
        if (frequency >= band_edge[band] && frequency < band_edge[band + 1]) begin
          measured = measured + density[n];
          expected = expected + expected_density(frequency);
          bin_count = bin_count + 1;
        end
      end
      if (bin_count == 0)
        $fatal(1, "dunlin_bridge_noise_tb: no bins from %g Hz to %g Hz", band_edge[band], band_edge[band + 1]);
      ratio = $sqrt(measured / expected);
      worst = (ratio - 1.0) ** 2 > (worst - 1.0) ** 2 ? ratio : worst;
      $fdisplay(listing, "%8.3f %8.3f %6d %10.3f %10.3f %8.4f", band_edge[band], band_edge[band + 1], bin_count,
                $sqrt(measured / bin_count) * 1.0e9, $sqrt(expected / bin_count) * 1.0e9, ratio);
    end
    $fclose(listing);

    $display("noise_record_s = %.3f", RECORD * STEP);
    $display("noise_record_segments = %0d", segments);
    $display("noise_record_resolution_hz = %.5f", resolution);
    $display("noise_record_gain_db = %.5f", 20.0 * $log10(gain));
    $display("noise_record_rms_uv = %.5f", $sqrt(band_power) * 1.0e6);
    $display("noise_integral_rms_uv = %.5f", $sqrt(band_expected) * 1.0e6);
    $display("noise_record_ratio = %.5f", $sqrt(band_power / band_expected));
    $display("noise_band_worst_ratio = %.4f", worst);
    $finish;
  end

endmodule
