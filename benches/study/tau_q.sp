Yanora tau_Q study: the filter's peak, -3 dB Q and peak gain, and its complex response on a grid about f0
* The study gives ibias_nominal and ibias_ratio after the title, and includes either the filter's cells or
* those of its Q = 30 copy.

.param cload=0.1p

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
* The operating point starts from the bias levels of the ac bench.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* FILTER
* 1 V ac on IN about VCM, so v(out) reads as the transfer
Vin in cm dc 0 ac 1
Xdut in out cm ibias vdd 0 bandpass
Cload out 0 {cload}

* The grid holds 80 points from f0 (1 - 1.975/Q) to f0 (1 + 1.975/Q) in steps of f0/(20 Q), with f0 and Q
* from the peak search. The -3 dB points lie about f0/(2 Q) from f0, so they fall half a step from the
* nearest points and the -3 dB band holds 20 of them. The table prints 13 digits of each point.
.control
source $ROOT/benches/peak.ngs
let f0_hz = $peak_f0_hz
let q = $peak_q
let gain_db = $peak_gain_db
print f0_hz
print q
print gain_db

* GRID
let tau_q_low = f0_hz * (1 - 1.975 / q)
let tau_q_high = f0_hz * (1 + 1.975 / q)
set tau_q_low = "$&tau_q_low"
set tau_q_high = "$&tau_q_high"
ac lin 80 $tau_q_low $tau_q_high
let tau_q_re = real(v(out))
let tau_q_im = imag(v(out))
set numdgt = 12
set width = 120
set height = 1000
print tau_q_re tau_q_im
.endc
.end
