* stand-ins for the two segments of the resistor bench, ideal, the first 2% above the second
* The test names the second instance's cell rppd_segment_second, so that the two differ.
* 10.2k over 10k reads ratio_error_pct = +2.00.
.subckt rppd_segment_medium a b VSS
R1 a b 10.2k
.ends
.subckt rppd_segment_second a b VSS
R1 a b 10k
.ends
