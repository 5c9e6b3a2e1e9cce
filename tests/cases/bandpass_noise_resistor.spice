* ideal stand-in for the bandpass noise bench: OUT is 10 kOhm to VCM, with a noiseless gain of 2
* The output noise density is that of 10 kOhm across the bench's 0.1 pF load. The VCCS from IN
* gives 200 uS times 10 kOhm and adds no noise, nor do the sources on vm and the cascode nodes.
* Rbias adds noise on IBIAS only, which reaches no other node.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 10k
Gin VSS OUT IN VCM 200u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
