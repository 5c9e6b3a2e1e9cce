* ideal stand-in for bandpass: a linear two-integrator loop of VCCS and capacitors
* With the bench's 0.1 pF load on OUT, C7 reads 2.0 pF like C6. gm2 = gm3 = 2 pi 1 MHz 2 pF puts f0 at
* 1.0 MHz, gm5 = gm2 / 10 gives Q = 10, and gm4 = gm5 a peak gain of 1 (0 dB).
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.2566371u
G5 VSS OUT VCM OUT 1.2566371u
G2 VSS vm OUT VCM 12.566371u
G3 VSS OUT VCM vm 12.566371u
C7 OUT VSS 1.9p
C6 vm VSS 2p
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
.ends
