* stand-in for cap_array_medium, ideal, A 1.47 pF and B 1.50 pF to c
* CA/CB = 0.98, so ratio_error_pct reads -2.000, ca_ff 1470 and cb_ff 1500.
.subckt cap_array_medium a b c
Ca a c 1.47p
Cb b c 1.50p
.ends
