* ideal stand-in for ota_bias: IBIAS into 100 kOhm, ideal cascode biases and a 4 uA sink on VDD
* v(ibias) reads 0.5 V at 5 uA. The reach stand-in's Gm goes as the square root of v(vtail), so its
* ratios do not depend on the nominal IBIAS. The cell draws 4 uA from its VDD, and IBIAS comes on top.
.subckt ota_bias ibias vcm vcasn vcasp VDD VSS
Rbias ibias VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
Isupply VDD VSS 4u
.ends
