* ideal stand-in for bandpass: OUT is a sine at f0 of a fixed peak, whatever the input
* The test gives the peak as .param out_level (in V). A linear biquad on the inner nodes lin and vm
* gives the small-signal response that the peak search finds: every Gm goes as the square root of
* v(ibias) (0.15 V at the nominal 1.5 uA), so f0 reads 0.9 MHz at nominal bias and 1.0 MHz at
* 1/0.81 of it, with Q 10 and peak gain 1. lin reaches OUT through 1 uV tanh((v(lin) - VCM) / 1 uV),
* whose slope is 1 at the operating point and whose swing is under 1 uV, so the fundamental at OUT
* is out_level to 1e-5 at any input and the rescales cannot move it.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
.param c=2p q=10 w0=5.654867e6  $ w0 = 2 pi 0.9 MHz

* bias
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
Bscale scale VSS V = sqrt(abs(v(IBIAS)) / 0.15)

* biquad
Bgm4 VSS lin I = w0 * c / q * v(scale) * v(IN, VCM)
Bgm5 lin VSS I = w0 * c / q * v(scale) * v(lin, VCM)
Bgm2 VSS vm I = w0 * c * v(scale) * v(lin, VCM)
Bgm3 lin VSS I = w0 * c * v(scale) * v(vm, VCM)
C7 lin VSS {c}
C6 vm VSS {c}

* output
Bout OUT VSS V = v(VCM) + out_level * sin(w0 * v(scale) * time) + 1u * tanh(v(lin, VCM) / 1u)
.ends
