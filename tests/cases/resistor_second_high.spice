* stand-ins for the two segments of the resistor bench, ideal, the second 2% above the first
* The test names the second instance's cell rppd_segment_second, so that the two differ.
* 10k over 10.2k reads ratio_error_pct = -1.96.
.subckt rppd_segment_medium a b VSS
R1 a b 10k
.ends
.subckt rppd_segment_second a b VSS
R1 a b 10.2k
.ends
