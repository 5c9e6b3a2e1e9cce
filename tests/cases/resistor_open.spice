* stand-ins for the two segments of the resistor bench, the first open
* A segment that carries no current leaves the ratio undefined, and the run must fail.
.subckt rppd_segment_medium a b VSS
R1 a VSS 1G
R2 b VSS 1G
.ends
.subckt rppd_segment_second a b VSS
R1 a b 10k
.ends
