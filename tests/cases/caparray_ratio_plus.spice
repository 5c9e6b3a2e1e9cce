* stand-in for cap_array_medium, ideal, A 1.02 pF and B 1.00 pF to c
* CA/CB = 1.02, so ratio_error_pct reads +2.000, ca_ff 1020 and cb_ff 1000.
.subckt cap_array_medium a b c
Ca a c 1.02p
Cb b c 1.00p
.ends
