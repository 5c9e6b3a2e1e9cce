* ideal stand-in for the bandpass noise bench with a negative resistor on OUT that outweighs Rout
* -5 kOhm in parallel with 10 kOhm gives -10 kOhm, so the noise power on OUT is negative, ngspice's
* output noise reads nan and the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 10k
Rnegative OUT VCM -5k
Gin VSS OUT IN VCM 200u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
