// in-place radix-2 fft of spectrum_re and spectrum_im, which the including module declares

task automatic fft(input integer size);
  integer i;
  integer j;
  integer k;
  integer half;
  integer span;
  integer start;
  real angle;
  real wr;
  real wi;
  real tr;
  real ti;
  real ur;
  real ui;

  j = 0;
  for (i = 0; i < size - 1; i = i + 1) begin
    if (i < j) begin
      tr = spectrum_re[i]; spectrum_re[i] = spectrum_re[j]; spectrum_re[j] = tr;
      ti = spectrum_im[i]; spectrum_im[i] = spectrum_im[j]; spectrum_im[j] = ti;
    end
    k = size / 2;
    while (k <= j) begin
      j = j - k;
      k = k / 2;
    end
    j = j + k;
  end

  for (span = 2; span <= size; span = span * 2) begin
    half = span / 2;
    for (k = 0; k < half; k = k + 1) begin
      angle = -2.0 * PI * k / span;
      wr = $cos(angle);
      wi = $sin(angle);
      for (start = k; start < size; start = start + span) begin
        i = start + half;
        tr = wr * spectrum_re[i] - wi * spectrum_im[i];
        ti = wr * spectrum_im[i] + wi * spectrum_re[i];
        ur = spectrum_re[start];
        ui = spectrum_im[start];
        spectrum_re[i] = ur - tr;
        spectrum_im[i] = ui - ti;
        spectrum_re[start] = ur + tr;
        spectrum_im[start] = ui + ti;
      end
    end
  end
endtask
