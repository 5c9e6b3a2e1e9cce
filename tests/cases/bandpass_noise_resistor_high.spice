* ideal stand-in for the bandpass noise bench: OUT is 40 kOhm to VCM, with a noiseless gain of 2
* As bandpass_noise_resistor.spice with four times the resistor and a quarter of the Gm, so the
* noise density is four times as high below the pole of 40 kOhm and 0.1 pF at 39.8 MHz.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 40k
Gin VSS OUT IN VCM 50u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
