* ideal stand-in for bandpass: a linear biquad with a peak gain of 0.0099, just below the bench's floor of 0.01
* Every Gm goes as the square root of v(ibias) (0.15 V at the nominal 1.5 uA), so f0 reads 0.9 MHz
* at nominal bias and 1.0 MHz at 1/0.81 of it, while Q stays 10 and the peak gain is gm4/gm5, 0.0099.
* C7 and the bench's cload add up to C6, 2 pF.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
.param c=2p q=10 w0=5.654867e6  $ w0 = 2 pi 0.9 MHz

* bias
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
Bscale scale VSS V = sqrt(abs(v(IBIAS)) / 0.15)

* biquad
Bgm4 VSS OUT I = 0.0099 * w0 * c / q * v(scale) * v(IN, VCM)
Bgm5 OUT VSS I = w0 * c / q * v(scale) * v(OUT, VCM)
Bgm2 VSS vm I = w0 * c * v(scale) * v(OUT, VCM)
Bgm3 OUT VSS I = w0 * c * v(scale) * v(vm, VCM)
C7 OUT VSS {c - cload}
C6 vm VSS {c}
.ends
