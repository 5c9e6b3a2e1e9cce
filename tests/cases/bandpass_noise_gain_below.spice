* ideal stand-in for the bandpass noise bench with a gain just below the floor of 0.01
* As bandpass_noise_resistor.spice with a VCCS of 0.98u from IN, so the gain reads 0.0098 below the
* pole of 10 kOhm and 0.1 pF at 159 MHz.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 10k
Gin VSS OUT IN VCM 0.98u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
