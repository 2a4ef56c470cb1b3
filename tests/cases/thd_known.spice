* known distortion for the thd measurement: 1% third harmonic and 0.5% second, so -39.03 dB
b1 a 0 v = 0.5*sin(2*pi*100*time) + 0.005*sin(2*pi*300*time) + 0.0025*sin(2*pi*200*time)
r1 a 0 1k
.control
tran 5u 20m 0 5u
let vd = v(a)
set fourgridsize = 4096
fourier 100 vd > thd_fourier.txt
.endc
.end
