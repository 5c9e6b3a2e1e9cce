* ideal stand-ins for the cells of the vcm return study: VCCS for the OTAs and plain capacitors
* Both loop OTAs read 10 uS, gm4 1.5 uS and gm5 1.2 uS. C7 is 1.9 pF and C6 2 pF, each split over
* the two sides of its array. With the bench's 0.1 pF load, f0 = 795.77 kHz and Q = 8.3333.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 10u
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1.5u
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1.2u
.ends

.subckt ota_bias ibias vcm vcasn vcasp VDD VSS
Rbias ibias VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends

.subckt bandpass_c7 a b c
Ca a c 1p
Cb b c 0.9p
.ends

.subckt bandpass_c6 a b c
Ca a c 1p
Cb b c 1p
.ends
