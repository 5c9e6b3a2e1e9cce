Yanora mirror bench: 1:1 copy error of the medium mirrors

* nominal currents of the medium mirrors
.param iref=10u
.param icas=5u

Vdd vdd 0 {vdd}

* Each input current passes a 0 V source, and each output is held at vdd/2 by a
* source, so both currents read positive into the mirror.

* SIMPLE MIRROR
Isimple vdd simple_feed {iref}
Vsimple_in simple_feed simple_in 0
Vsimple_out vdd simple_out {vdd/2}
Xsimple simple_in simple_out 0 mirror_simple_medium

* CASCODED MIRROR
Icascode cascode_feed 0 {icas}
Vcascode_in cascode_in cascode_feed 0
Vcascode_out cascode_out 0 {vdd/2}
Xcascode cascode_in cascode_out vcas vdd mirror_cascoded_medium

* cascode bias
* vcas comes from a diode of one sixteenth the cascode's W/L fed by the nominal current, so
* it tracks the cell's threshold over process and temperature where a fixed voltage would not.
* On the schematic every device of the mirror then sat at least 0.19 V above Vdsat at all
* three corners.
Xcascode_bias vcas vcas vdd vdd sg13_hv_pmos w=1u l=2u ng=1
Icascode_bias vcas 0 {icas}

.control
op
let simple_error_pct = 100 * (i(Vsimple_out) - i(Vsimple_in)) / i(Vsimple_in)
let cascode_error_pct = 100 * (i(Vcascode_out) - i(Vcascode_in)) / i(Vcascode_in)
print simple_error_pct
print cascode_error_pct
.endc
.end
