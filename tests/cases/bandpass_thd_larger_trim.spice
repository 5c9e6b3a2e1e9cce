* ideal stand-in for bandpass: a linear biquad with harmonics at OUT, THD 0.5% at nominal bias and 1.0% at the trimmed bias
* Every Gm goes as the square root of v(ibias) (0.15 V at the nominal 1.5 uA), so f0 reads 0.9 MHz
* at nominal bias and 1.0 MHz at 1/0.81 of it, while Q stays 10 and the peak gain 1. C7 and the
* bench's cload add up to C6, 2 pF.
* The THD is known by hand. h = hd (cos(2wt) - cos(3wt)) at exactly 2 f0 and 3 f0 is added to the
* biquad's own output u, which the bench sets to 141.421 mV peak at f0, so the THD is
* sqrt(2) hd / 141.421 mV: 0.5% with hd = 0.5 mV below 1.1 times the nominal IBIAS, and
* 1.0% with hd = 1 mV above, where the trim search ends.
* OUT carries u + h. The current C dh/dt goes into OUT, and gm5 and gm2 read u = v(out) - h, so u
* is the linear biquad's output. h and dh/dt are zero at t = 0, so the operating point is that of
* the biquad and the bench's .ic on OUT is the steady state of u.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
.param c=2p q=10 w0=5.654867e6  $ w0 = 2 pi 0.9 MHz

* bias
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
Bscale scale VSS V = sqrt(abs(v(IBIAS)) / 0.15)

* harmonics
Bhd hd VSS V = 0.5m + (1m - 0.5m) * u(v(scale) * v(scale) - 1.1)
Bh h VSS V = v(hd) * (cos(2 * w0 * v(scale) * time) - cos(3 * w0 * v(scale) * time))
Bslope VSS OUT I = c * w0 * v(scale) * v(hd) * (3 * sin(3 * w0 * v(scale) * time) - 2 * sin(2 * w0 * v(scale) * time))

* biquad
Bgm4 VSS OUT I = w0 * c / q * v(scale) * v(IN, VCM)
Bgm5 OUT VSS I = w0 * c / q * v(scale) * (v(OUT, VCM) - v(h))
Bgm2 VSS vm I = w0 * c * v(scale) * (v(OUT, VCM) - v(h))
Bgm3 OUT VSS I = w0 * c * v(scale) * v(vm, VCM)
C7 OUT VSS {c - cload}
C6 vm VSS {c}
.ends
