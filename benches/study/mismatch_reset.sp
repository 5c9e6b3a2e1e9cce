Yanora study: mismatch across alterparam and reset
* Reads the simple mirror's output current at iref, after alterparam of iref and
* reset, and after iref is set back and reset again. With the mismatch models and
* a fixed .option seed, as signoff sets for each sample, the first and third
* currents agree exactly, because reset reads the deck again under the same seed.
* Without a seed, reset draws the mismatch again.

.param iref=10u

Vdd vdd 0 {vdd}
Isimple vdd simple_in {iref}
Vsimple_out vdd simple_out {vdd/2}
Xsimple simple_in simple_out 0 mirror_simple_medium

.control
set numdgt=12
op
let iout_first_ua = 1e6 * i(Vsimple_out)
print iout_first_ua

alterparam iref = 12u
reset
op
let iout_altered_ua = 1e6 * i(Vsimple_out)
print iout_altered_ua

alterparam iref = 10u
reset
op
let iout_back_ua = 1e6 * i(Vsimple_out)
print iout_back_ua
.endc
.end
