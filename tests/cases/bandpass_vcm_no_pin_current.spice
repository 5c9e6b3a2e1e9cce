* ideal stand-in for the bandpass vcm bench whose VCM pin draws no current
* No source impedance moves OUT, so the largest one is not finite and the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
