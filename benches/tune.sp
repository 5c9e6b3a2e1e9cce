Yanora bandpass tune bench: f0, Q, gain, supply and headroom at the IBIAS that gives 1.0 MHz

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u
.param cload=0.1p

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
* The operating point starts from the bias levels that the OTA benches needed at the fast corner at
* 4 times IBIAS.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* FILTER
* 1 V ac on IN about VCM, so v(out) reads as the transfer
Vin in cm dc 0 ac 1
Xdut in out cm ibias vdd 0 bandpass
Cload out 0 {cload}

* The first bias is visited again at the end, and its f0 must repeat, because a run keeps its
* mismatch sample across alterparam and reset. Both visits need f0 alone, so peak.ngs skips its
* -3 dB sweeps there. yanora.sim.headroom reads the table between the trimmed and end lines.
* altshow prints each device under its whole name.
.control
* untrimmed
set peak_f0_only
source $ROOT/benches/peak.ngs
set tune_f0_untrimmed = "$peak_f0_hz"
let f0_untrimmed_hz = $peak_f0_hz
print f0_untrimmed_hz

* trimmed
source $ROOT/benches/trim.ngs
let f0_trim_hz = $trim_f0_hz
let q_trim = $peak_q
let gain_trim_db = $peak_gain_db
let ibias_ratio = $trim_ratio
print f0_trim_hz
print q_trim
print gain_trim_db
print ibias_ratio

op
let idd_trim_ua = -1e6 * i(Vdd)
print idd_trim_ua
set altshow
echo headroom trimmed
show all : vds vdss
echo headroom end

* repeat of the first bias
alterparam ibias_ratio=1
reset
set peak_f0_only
source $ROOT/benches/peak.ngs
let f0_repeat_hz = $peak_f0_hz - $tune_f0_untrimmed
print f0_repeat_hz
.endc
.end
