* ideal stand-in for the bandpass noise bench with noise on OUT but no path from IN
* The 10 kOhm to VCM gives noise, but OUT does not follow IN, so the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 10k
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
