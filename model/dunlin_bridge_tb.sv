`timescale 1ns/1ps
`include "model_params.svh"

module dunlin_bridge_tb;

  `include "dunlin_bridge_parameters.svh"

  localparam real PI = 3.141592653589793;
  localparam real SIGNAL = 5.0e-3;
  localparam real THD_PEAK = 10.0e-3;
  localparam real RSRC = 2500.0;

  localparam real GAIN_STEP = 1.0e-6;
  localparam real WIDE_STEP = 20.0e-9;
  localparam real WAKE_STEP = 20.0e-9;
  localparam real QUIET_STEP = 1.0e-3;

  localparam integer RECORD = 32768;
  localparam integer WAKE_SAMPLES = 15000;

  real avdd = VDD;
  real avss = 0.0;
  logic ena_on = 1'b1;
  logic wake_ena = 1'b0;

  real gain_inp = 0.5 * VDD, gain_inn = 0.5 * VDD, gain_outp, gain_outn;
  real wide_inp = 0.5 * VDD, wide_inn = 0.5 * VDD, wide_outp, wide_outn;
  real wake_inp = 0.5 * VDD, wake_inn = 0.5 * VDD, wake_outp, wake_outn;
  real quiet_inp = 0.5 * VDD, quiet_inn = 0.5 * VDD, quiet_outp, quiet_outn;
  real thd_inp = 0.5 * VDD, thd_inn = 0.5 * VDD, thd_outp, thd_outn;

  // the transistor transients are noiseless, so only the noise record carries noise

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(GAIN_STEP), .SEED(1)) gain_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(gain_inp), .inn(gain_inn), .outp(gain_outp), .outn(gain_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(WIDE_STEP), .SEED(2)) wide_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(wide_inp), .inn(wide_inn), .outp(wide_outp), .outn(wide_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(WAKE_STEP), .SEED(3)) wake_dut (
    .avdd(avdd), .avss(avss), .ena(wake_ena), .inp(wake_inp), .inn(wake_inn), .outp(wake_outp), .outn(wake_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(EN_WHITE), .RSRC(RSRC), .STEP(QUIET_STEP), .SEED(4)) quiet_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(quiet_inp), .inn(quiet_inn), .outp(quiet_outp), .outn(quiet_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  dunlin_bridge #(`MODEL_PARAMETERS, .EN_WHITE(0.0), .RSRC(RSRC), .STEP(GAIN_STEP), .SEED(5)) thd_dut (
    .avdd(avdd), .avss(avss), .ena(ena_on), .inp(thd_inp), .inn(thd_inn), .outp(thd_outp), .outn(thd_outn),
    .phase_a(1'b1), .phase_b(1'b0));

  real gain;
  real thd;
  real bandwidth;
  real wakeup;
  real idd_on;
  real idd_pd;
  real noise;

  real record [0:RECORD-1];
  real spectrum_re [0:RECORD-1];
  real spectrum_im [0:RECORD-1];
  real wake_record [0:WAKE_SAMPLES-1];

  function automatic real decibels(input real ratio);
    decibels = 20.0 * $log10(ratio);
  endfunction

  // gain at 100 Hz over two whole periods, after two to settle

  task automatic measure_gain;
    real step_ns;
    real angle;
    real in_phase;
    real quadrature;
    real y;
    integer period;
    integer n;

    step_ns = GAIN_STEP * 1.0e9;
    period = $rtoi(1.0 / (100.0 * GAIN_STEP) + 0.5);
    in_phase = 0.0;
    quadrature = 0.0;

    // inputs change half a step ahead of the update that reads them
    #(0.5 * step_ns);
    for (n = 1; n <= 4 * period; n = n + 1) begin
      angle = 2.0 * PI * n / period;
      gain_inp = 0.5 * VDD + 0.25 * SIGNAL * $sin(angle);
      gain_inn = 0.5 * VDD - 0.25 * SIGNAL * $sin(angle);
      #(step_ns);
      if (n > 2 * period) begin
        y = gain_outp - gain_outn;
        in_phase = in_phase + y * $sin(angle);
        quadrature = quadrature + y * $cos(angle);
      end
    end
    disable gain_dut.stepping;

    in_phase = in_phase / period;
    quadrature = quadrature / period;
    if (in_phase <= 0.0)
      $fatal(1, "dunlin_bridge_tb: output at 100 Hz is inverted or lags by more than 90 degrees");
    gain = $sqrt(in_phase * in_phase + quadrature * quadrature) / (0.5 * SIGNAL);
  endtask

  // thd at 100 Hz and 10 mV peak as the thd bench drives it, harmonics 2 to 9 over two whole
  // periods after two to settle

  task automatic measure_thd;
    real step_ns;
    real angle;
    real y;
    real in_phase [1:9];
    real quadrature [1:9];
    real power;
    integer period;
    integer harmonic;
    integer n;

    step_ns = GAIN_STEP * 1.0e9;
    period = $rtoi(1.0 / (100.0 * GAIN_STEP) + 0.5);
    for (harmonic = 1; harmonic <= 9; harmonic = harmonic + 1) begin
      in_phase[harmonic] = 0.0;
      quadrature[harmonic] = 0.0;
    end
    #(0.5 * step_ns);
    for (n = 1; n <= 4 * period; n = n + 1) begin
      angle = 2.0 * PI * n / period;
      thd_inp = 0.5 * VDD + 0.5 * THD_PEAK * $sin(angle);
      thd_inn = 0.5 * VDD - 0.5 * THD_PEAK * $sin(angle);
      #(step_ns);
      if (n > 2 * period) begin
        y = thd_outp - thd_outn;
        for (harmonic = 1; harmonic <= 9; harmonic = harmonic + 1) begin
          in_phase[harmonic] = in_phase[harmonic] + y * $sin(harmonic * angle);
          quadrature[harmonic] = quadrature[harmonic] + y * $cos(harmonic * angle);
        end
      end
    end
    disable thd_dut.stepping;

    power = 0.0;
    for (harmonic = 2; harmonic <= 9; harmonic = harmonic + 1)
      power = power + in_phase[harmonic] ** 2 + quadrature[harmonic] ** 2;
    thd = $sqrt(power / (in_phase[1] ** 2 + quadrature[1] ** 2));
    // a linear model leaves rounding alone, which is floored at -300 dB
    if (thd < 1.0e-15)
      thd = 1.0e-15;
  endtask

  // bandwidth: gain of the wide instance at one frequency, a whole number of steps per period

  task automatic wide_sine(input integer period, output real result);
    real step_ns;
    real angle;
    real in_phase;
    real quadrature;
    real y;
    integer settle;
    integer n;

    step_ns = WIDE_STEP * 1.0e9;
    settle = $rtoi(100.0e-6 / WIDE_STEP) + 2 * period;
    in_phase = 0.0;
    quadrature = 0.0;
    for (n = 1; n <= settle + 2 * period; n = n + 1) begin
      angle = 2.0 * PI * (n % period) / period;
      wide_inp = 0.5 * VDD + 0.5 * SIGNAL * $sin(angle);
      wide_inn = 0.5 * VDD - 0.5 * SIGNAL * $sin(angle);
      #(step_ns);
      if (n > settle) begin
        y = wide_outp - wide_outn;
        in_phase = in_phase + y * $sin(angle);
        quadrature = quadrature + y * $cos(angle);
      end
    end
    result = $sqrt(in_phase * in_phase + quadrature * quadrature) / (period * SIGNAL);
  endtask

  task automatic wide_level(input real difference, output real result);
    real step_ns;
    integer n;

    step_ns = WIDE_STEP * 1.0e9;
    result = 0.0;
    wide_inp = 0.5 * VDD + 0.5 * difference;
    wide_inn = 0.5 * VDD - 0.5 * difference;
    for (n = 1; n <= 10000; n = n + 1) begin
      #(step_ns);
      if (n > 7500)
        result = result + (wide_outp - wide_outn) / 2500.0;
    end
  endtask

  task automatic measure_bandwidth;
    real plus;
    real minus;
    real reference;
    real level;
    integer fast;
    integer slow;
    integer period;
    integer count;

    // the low-frequency reference is the level change over a +5 mV to -5 mV step, which is
    // the gain at 100 Hz to well under 0.001 dB and keeps this instance's run short
    #(0.5 * WIDE_STEP * 1.0e9);
    wide_level(SIGNAL, plus);
    wide_level(-SIGNAL, minus);
    reference = (plus - minus) / (2.0 * SIGNAL);

    // bisection on the period in steps, from 1 MHz to 1 kHz
    fast = 50;
    slow = 50000;
    for (count = 0; count < 30 && slow - fast > 1; count = count + 1) begin
      period = $rtoi($sqrt(1.0 * fast * slow) + 0.5);
      wide_sine(period, level);
      if (level >= reference / $sqrt(2.0))
        slow = period;
      else
        fast = period;
    end
    disable wide_dut.stepping;

    if (slow - fast > 1)
      $fatal(1, "dunlin_bridge_tb: bandwidth search did not close");
    if (fast == 50 || slow == 50000)
      $fatal(1, "dunlin_bridge_tb: bandwidth outside 1 kHz to 1 MHz");
    bandwidth = 1.0 / ($sqrt(1.0 * fast * slow) * WIDE_STEP);
  endtask

  // wake-up: 5 mV, release at 50 us, final level over 270 us to 300 us

  task automatic measure_wakeup;
    real step_ns;
    real release_time;
    real final_level;
    real ideal;
    real expected;
    real last_out;
    real pd_sum;
    real on_sum;
    integer release_step;
    integer n;

    step_ns = WAKE_STEP * 1.0e9;
    release_step = $rtoi(50.0e-6 / WAKE_STEP);
    release_time = (release_step + 0.5) * WAKE_STEP;
    pd_sum = 0.0;
    on_sum = 0.0;
    final_level = 0.0;

    wake_inp = 0.5 * VDD + 0.5 * SIGNAL;
    wake_inn = 0.5 * VDD - 0.5 * SIGNAL;
    #(0.5 * step_ns);
    for (n = 1; n <= WAKE_SAMPLES; n = n + 1) begin
      if (n == release_step + 1)
        wake_ena = 1'b1;
      #(step_ns);
      wake_record[n - 1] = wake_outp - wake_outn;
      if (n * WAKE_STEP > 10.0e-6 && n * WAKE_STEP <= 40.0e-6)
        pd_sum = pd_sum + wake_dut.idd;
      if (n * WAKE_STEP > 270.0e-6) begin
        on_sum = on_sum + wake_dut.idd;
        final_level = final_level + wake_record[n - 1];
      end
    end
    disable wake_dut.stepping;

    idd_pd = pd_sum / $rtoi(30.0e-6 / WAKE_STEP);
    idd_on = on_sum / (WAKE_SAMPLES - $rtoi(270.0e-6 / WAKE_STEP));
    final_level = final_level / (WAKE_SAMPLES - $rtoi(270.0e-6 / WAKE_STEP));

    // a model that never woke would read as settled at once
    ideal = 0.5 * (RF_P / (RIN_P + RSRC) + RF_N / (RIN_N + RSRC));
    expected = SIGNAL * ideal / (1.0 + (1.0 + ideal) / (A1 * A2));
    if (final_level < 0.95 * expected || final_level > 1.05 * expected)
      $fatal(1, "dunlin_bridge_tb: wake-up final level %g V is not within 5%% of %g V", final_level, expected);

    last_out = 0.0;
    for (n = 1; n <= WAKE_SAMPLES; n = n + 1)
      if ((wake_record[n - 1] - final_level) ** 2 > (0.001 * final_level) ** 2)
        last_out = n * WAKE_STEP;
    if (last_out > 250.0e-6)
      $fatal(1, "dunlin_bridge_tb: output still outside the 0.1%% band at %g s", last_out);
    wakeup = last_out > release_time ? last_out - release_time : 0.0;
  endtask

  // noise record of 32.8 s at 1 ms steps, then its power over 0.5 Hz to 100 Hz

  `include "spectrum.svh"

  task automatic record_noise;
    real step_ns;
    integer n;

    step_ns = QUIET_STEP * 1.0e9;
    #(0.5 * step_ns);
    for (n = 1; n <= RECORD + 16; n = n + 1) begin
      #(step_ns);
      if (n > 16)
        record[n - 17] = quiet_outp - quiet_outn;
    end
    disable quiet_dut.stepping;
  endtask

  task automatic band_noise;
    real mean;
    real power;
    real resolution;
    real frequency;
    integer n;

    mean = 0.0;
    for (n = 0; n < RECORD; n = n + 1)
      mean = mean + record[n] / RECORD;
    // a Hann window, scaled to keep the power, stops the flicker below 0.5 Hz leaking into the band
    for (n = 0; n < RECORD; n = n + 1) begin
      spectrum_re[n] = (record[n] - mean) * $sqrt(8.0 / 3.0) * (0.5 - 0.5 * $cos(2.0 * PI * n / RECORD));
      spectrum_im[n] = 0.0;
    end
    fft(RECORD);

    resolution = 1.0 / (RECORD * QUIET_STEP);
    power = 0.0;
    for (n = 1; n < RECORD / 2; n = n + 1) begin
      frequency = n * resolution;
      if (frequency >= 0.5 && frequency <= 100.0)
        power = power + 2.0 * (spectrum_re[n] ** 2 + spectrum_im[n] ** 2) / (1.0 * RECORD * RECORD);
    end
    noise = $sqrt(power) / gain;
  endtask

  initial begin
    fork
      measure_gain();
      measure_thd();
      measure_bandwidth();
      measure_wakeup();
      record_noise();
    join
    band_noise();

    $display("model_gain_db = %.4f", decibels(gain));
    $display("model_thd_db = %.2f", decibels(thd));
    $display("model_bandwidth_khz = %.3f", bandwidth * 1.0e-3);
    $display("model_noise_uvrms = %.4f", noise * 1.0e6);
    $display("model_wakeup_us = %.3f", wakeup * 1.0e6);
    $display("model_idd_ua = %.3f", idd_on * 1.0e6);
    $display("model_idd_pd_na = %.4f", idd_pd * 1.0e9);
    $finish;
  end

endmodule
