Yanora bandpass noise bench: output noise integrated from 0.5 MHz to 2 MHz at nominal bias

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
Vin in cm dc 0 ac 1
Xdut in out cm ibias vdd 0 bandpass
Cload out 0 {cload}

* The noise of a filter that passes less than 1% of its input anywhere in the band is no figure of
* the filter. A sum that reads nan comes from a negative noise power, and a sum of zero from a
* filter without noise sources. Each of these divides by zero and voids the run. The 1 kHz step
* puts about 80 points within the -3 dB band at the slow corner.
.control
ac lin 301 500k 2meg
let gain_top = vecmax(mag(v(out)))
let gain_check = 1 / (gain_top gt 0.01)

noise v(out) Vin lin 1501 500k 2meg
let total = onoise_total
let vout_uvrms = 1e6 * total / (total gt 0)
print vout_uvrms
.endc
.end
