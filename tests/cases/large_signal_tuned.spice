* ideal stand-in for bandpass: the linear loop of large_signal_biquad with every Gm as the square root of v(ibias)
* v(ibias) reads 0.15 V at the nominal 1.5 uA, so f0 is 0.9 MHz at nominal bias and 1.0 MHz at 1/0.81 of it,
* while Q stays 10 and the peak gain 1.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
.param c=2p q=10 w0=5.654867e6  $ w0 = 2 pi 0.9 MHz
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
Bscale scale VSS V = sqrt(abs(v(IBIAS)) / 0.15)
Bgm4 VSS OUT I = w0 * c / q * v(scale) * v(IN, VCM)
Bgm5 OUT VSS I = w0 * c / q * v(scale) * v(OUT, VCM)
Bgm2 VSS vm I = w0 * c * v(scale) * v(OUT, VCM)
Bgm3 OUT VSS I = w0 * c * v(scale) * v(vm, VCM)
C7 OUT VSS {c - 0.1p}
C6 vm VSS {c}
.ends
