* ideal stand-in for ota_bias: IBIAS into 100 kOhm, ideal cascode biases and a 4 uA sink on VDD
* v(ibias) reads 0.5 V at the nominal 5 uA, so the OTA stand-ins take v(vtail) / 0.5 V as the
* bias ratio. The cell draws 4 uA from its VDD, and IBIAS comes on top, so idd_bias_ua reads 9.0.
.subckt ota_bias ibias vcasn vcasp VDD VSS
Rbias ibias VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
Isupply VDD VSS 4u
.ends
