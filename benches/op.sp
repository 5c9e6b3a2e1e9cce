Yanora bandpass op bench: supply current at nominal bias and the DC of OUT and vm against VCM

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u
.param cload=0.1p

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
* IBIAS hangs from vdd, so i(Vdd) counts the reference with the filter's own current.
Ibias vdd ibias {ibias_nominal*ibias_ratio}
* The operating point starts from the bias levels that the OTA benches needed at the fast corner at
* 4 times IBIAS.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* FILTER
Vin in cm 0
Xdut in out cm ibias vdd 0 bandpass
Cload out 0 {cload}

.control
op
let idd_ua = -1e6 * i(Vdd)
let vo_offset_mv = 1000 * (v(out) - v(cm))
let vm_offset_mv = 1000 * (v(xdut.vm) - v(cm))
print idd_ua
print vo_offset_mv
print vm_offset_mv
.endc
.end
