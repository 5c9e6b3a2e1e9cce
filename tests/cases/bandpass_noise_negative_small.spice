* ideal stand-in for the bandpass noise bench with a negative resistor on OUT that Rout outweighs
* -40 kOhm in parallel with 10 kOhm gives 13.3 kOhm. The negative resistor's noise power takes a
* quarter off that of Rout, so the sum stays positive and reads low, as any device with negative
* noise power that others outweigh would make it.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rout OUT VCM 10k
Rnegative OUT VCM -40k
Gin VSS OUT IN VCM 200u
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
