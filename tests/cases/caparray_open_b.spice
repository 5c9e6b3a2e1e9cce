* stand-in for cap_array_medium with B open, so no current reaches b and the ratio has no value
.subckt cap_array_medium a b c
Ca a c 1.00p
.ends
