Yanora resistor bench: ratio error of two medium rppd segments

* Both segments sit between vdd/2 and ground, each returning through its own 0 V source,
* so the ratio of their resistances is the inverse ratio of the two currents.
Vbias bias 0 {vdd/2}

* SEGMENTS
Vfirst first 0 0
Vsecond second 0 0
Xfirst bias first 0 rppd_segment_medium
Xsecond bias second 0 rppd_segment_medium

* A first segment of higher resistance than the second reads a positive error.
.control
op
let ratio_error_pct = 100 * (i(Vsecond) / i(Vfirst) - 1)
print ratio_error_pct
.endc
.end
