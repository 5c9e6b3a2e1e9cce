Yanora mirror bench: 1:1 copy error of the medium mirrors

* nominal current of the medium mirrors
.param iref=10u

Vdd vdd 0 {vdd}

* Each input current passes a 0 V source, and each output is held at vdd/2 by a
* source hung from vdd, so both currents read positive into the mirror.

* SIMPLE MIRROR
Isimple vdd simple_feed {iref}
Vsimple_in simple_feed simple_in 0
Vsimple_out vdd simple_out {vdd/2}
Xsimple simple_in simple_out 0 mirror_simple_medium

.control
op
let simple_error_pct = 100 * (i(Vsimple_out) - i(Vsimple_in)) / i(Vsimple_in)
print simple_error_pct
.endc
.end
