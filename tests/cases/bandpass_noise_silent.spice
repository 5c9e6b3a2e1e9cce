* ideal stand-in for the bandpass noise bench with gain and no noise source on OUT
* OUT is a 2 pF capacitor driven by a VCCS from IN, so its output noise is zero and the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
C7 OUT VCM 2p
Gin VSS OUT IN VCM 10u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
