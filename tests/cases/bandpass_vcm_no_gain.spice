* ideal stand-in for the bandpass vcm bench without gm4
* OUT does not follow IN, so the peak search finds no peak and the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Cpin IN VCM 20f
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
