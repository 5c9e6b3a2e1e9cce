* ideal stand-in for bandpass whose resonator does not reach OUT, which has only a resistor to VCM
* v(out) reads zero, so the peak search must void the run.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS vo IN VCM 1.5u
G5 VSS vo VCM vo 1.2u
G2 VSS vm vo VCM 10u
G3 VSS vo VCM vm 18u
C7 vo VSS 1.9p
C6 vm VSS 3p
Rout OUT VCM 1meg
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
