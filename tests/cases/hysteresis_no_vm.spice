* ideal stand-in for bandpass without the internal node vm, so the peak search's v(xdut.vm) fails
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS loop OUT VCM 12u
G3 VSS OUT VCM loop 12u
C7 OUT VSS 1.9p
C6 loop VSS 2p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
