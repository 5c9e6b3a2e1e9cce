* ideal stand-in for bandpass with f0, Q and peak gain from the test (biquad_f0, biquad_q, biquad_gain)
* C6 and C7 read 2 pF each with the bench's 0.1 pF load on OUT, so gm2 = gm3 = 2 pi f0 C7,
* gm5 = gm2 / Q and gm4 = gain gm5.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM {biquad_gain * 6.283185307179586 * biquad_f0 * 2p / biquad_q}
G5 VSS OUT VCM OUT {6.283185307179586 * biquad_f0 * 2p / biquad_q}
G2 VSS vm OUT VCM {6.283185307179586 * biquad_f0 * 2p}
G3 VSS OUT VCM vm {6.283185307179586 * biquad_f0 * 2p}
C7 OUT VSS 1.9p
C6 vm VSS 2p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
