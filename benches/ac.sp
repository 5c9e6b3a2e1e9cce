Yanora bandpass ac bench: f0, Q and peak gain at nominal bias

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

.control
source $ROOT/benches/peak.ngs
let f0_hz = $peak_f0_hz
let q = $peak_q
let gain_db = $peak_gain_db
print f0_hz
print q
print gain_db
.endc
.end
