Yanora bandpass vcm bench: ripple from VCM to OUT at f0 and the largest source impedance of VCM

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u
.param cload=0.1p
.param rcm=1m

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
* The operating point starts from the bias levels that the OTA benches needed at the fast corner at
* 4 times IBIAS.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* VCM SOURCE
* IN is referred to the VCM source, so ripple on that source is common to IN and VCM. Vpin carries
* the current of the VCM pin alone, and Rcm is the source impedance. Rcm starts at 1 mOhm, not 0,
* because ngspice makes 0 into 1e-12 Ohm, and 1e12 S across the pin rounds the pin current of a
* 1 V drive to steps of 2.4e-4 A.
Vcm cm_source 0 dc {vdd/2} ac 0
Vpin cm_pin cm_source dc 0 ac 0
Rcm cm cm_pin {rcm}

* FILTER
Vin in cm_source dc 0 ac 1
Xdut in out cm ibias vdd 0 bandpass
Cload out 0 {cload}

* Driven at IN, the filter draws i0 from its VCM pin and gives vo at OUT. Driven on the pin alone,
* it gives hpin at OUT and draws y per volt. A source impedance r moves the pin by -r i0 / (1 + r y),
* and so moves OUT by the share a r / (1 + r y) of vo, with a = hpin i0 / vo. The share is 1% at
* r = 1 / (sqrt(|a|^2 / 0.01^2 - imag(y)^2) - real(y)) and less for every smaller r. That value is
* then checked with the resistor in place. The current is scaled to OUT at 100 mVrms.
.control
source $ROOT/benches/peak.ngs
set f0 = "$peak_f0_hz"

* signal at f0
ac lin 1 $f0 $f0
let vo = v(out)
let i0 = -i(Vpin)
let vcm_pin_current_uarms = 1e6 * mag(i0) * 0.1 / mag(vo)
set signal = $curplot

* ripple on the VCM source
alter Vin acmag = 0
alter Vcm acmag = 1
ac lin 1 $f0 $f0
let vcm_gain = mag(v(out))
let vcm_gain_db = db(vcm_gain)
let vcm_ripple_max_mvrms = 1 / vcm_gain
set ripple = $curplot
ac lin 1501 500k 2meg
let vcm_gain_max = vecmax(mag(v(out)))
set band = $curplot

* ripple on the VCM pin alone
alter Vcm acmag = 0
alter Vpin acmag = 1
ac lin 1 $f0 $f0
let hpin = v(out)
let y = -i(Vpin)
let vcm_pin_gain = mag(hpin)

* source impedance
let a = hpin * {$signal}.i0 / {$signal}.vo
let root = mag(a)^2 / 1e-4 - imag(y)^2
if root le 0
  echo Error: vcm bench: the VCM pin draws too little current for a source impedance to move OUT by 1%
end
let root = sqrt(root * (root gt 0))
if root - real(y) le 0
  echo Error: vcm bench: no source impedance moves OUT by 1%
end
let rs = 1 / ((root - real(y)) * (root - real(y) gt 0))
let vcm_rs_max_kohm = rs / 1000
set rs = "$&rs"
set pin = $curplot

* check
alterparam rcm = $rs
reset
ac lin 1 $f0 $f0
let vcm_rs_check_pct = 100 * mag(v(out) - {$signal}.vo) / mag({$signal}.vo)
if abs(vcm_rs_check_pct - 1) gt 0.01
  echo Error: vcm bench: the source impedance found moves OUT by $&vcm_rs_check_pct percent, not 1%
end
let check = 1 / (abs(vcm_rs_check_pct - 1) le 0.01)

let vcm_f0_hz = $f0
let vcm_pin_current_uarms = {$signal}.vcm_pin_current_uarms
let vcm_gain = {$ripple}.vcm_gain
let vcm_gain_db = {$ripple}.vcm_gain_db
let vcm_ripple_max_mvrms = {$ripple}.vcm_ripple_max_mvrms
let vcm_gain_max = {$band}.vcm_gain_max
let vcm_pin_gain = {$pin}.vcm_pin_gain
let vcm_rs_max_kohm = {$pin}.vcm_rs_max_kohm
print vcm_f0_hz
print vcm_gain
print vcm_gain_db
print vcm_ripple_max_mvrms
print vcm_gain_max
print vcm_pin_gain
print vcm_pin_current_uarms
print vcm_rs_max_kohm
print vcm_rs_check_pct
.endc
.end
