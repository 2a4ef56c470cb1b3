// 50 Hz tone, differential (mode 0) or common (mode 1), two periods after one to settle
task automatic cm_tone(input integer mode, output real result);
  real angle;
  real in_phase;
  real quadrature;
  real y;
  integer period;
  integer n;

  period = $rtoi(1.0 / (50.0 * CM_STEP) + 0.5);
  in_phase = 0.0;
  quadrature = 0.0;
  for (n = 1; n <= 3 * period; n = n + 1) begin
    angle = 2.0 * PI * n / period;
    if (mode == 0) begin
      cm_inp = 0.5 * VDD + 0.5 * SIGNAL * $sin(angle);
      cm_inn = 0.5 * VDD - 0.5 * SIGNAL * $sin(angle);
    end else begin
      cm_inp = 0.5 * VDD + TONE * $sin(angle);
      cm_inn = 0.5 * VDD + TONE * $sin(angle);
    end
    #(CM_STEP * 1.0e9);
    if (n > period) begin
      y = cm_outp - cm_outn;
      in_phase = in_phase + y * $sin(angle);
      quadrature = quadrature + y * $cos(angle);
    end
  end
  result = $sqrt(in_phase ** 2 + quadrature ** 2) / period / (mode == 0 ? SIGNAL : TONE);
endtask
