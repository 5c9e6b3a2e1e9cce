* ideal stand-in for bandpass: a biquad whose gm4 compresses as vt tanh(v/vt), vt = 0.16 V
* Every Gm goes as the square root of v(ibias) (0.15 V at the nominal 1.5 uA), so f0 reads 0.9 MHz
* at nominal bias and 1.0 MHz at 1/0.81 of it, while Q stays 10 and the small-signal peak gain 1.
* C7 and the bench's cload add up to C6, 2 pF.
* At f0 the fundamental at OUT is the fundamental of vt tanh(a sin(wt)/vt) for an input peak a,
* which the sums of that expression over one period give by hand: 119.44 mV at a = 141.42 mV
* (15.5% low), 133.69 mV at 167.44 mV (5.5% low) after the first rescale, and 140.67 mV at
* 182.17 mV (0.5% low) after the second.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
.param c=2p q=10 w0=5.654867e6 vt=0.16  $ w0 = 2 pi 0.9 MHz

* bias
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
Bscale scale VSS V = sqrt(abs(v(IBIAS)) / 0.15)

* biquad
Bgm4 VSS OUT I = w0 * c / q * v(scale) * vt * tanh(v(IN, VCM) / vt)
Bgm5 OUT VSS I = w0 * c / q * v(scale) * v(OUT, VCM)
Bgm2 VSS vm I = w0 * c * v(scale) * v(OUT, VCM)
Bgm3 OUT VSS I = w0 * c * v(scale) * v(vm, VCM)
C7 OUT VSS {c - cload}
C6 vm VSS {c}
.ends
