Yanora OTA op bench: supply current of each cell and input offset of the loop OTA

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u

Vcm cm 0 {vdd/2}

* SUPPLIES
Vdd_loop vdd_loop 0 {vdd}
Vdd_gain vdd_gain 0 {vdd}
Vdd_damping vdd_damping 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
* IBIAS is drawn from the bias cell's own supply, so that supply's current counts it as the
* filter does.
Ibias vdd_bias ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd_bias 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* LOOP OTA
Vid id 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Vout_loop out_loop cm 0
Xloop inp inn out_loop ibias vcasn vcasp vdd_loop 0 ota_loop

* GAIN AND DAMPING OTAS
Vout_gain out_gain cm 0
Vout_damping out_damping cm 0
Xgain cm cm out_gain ibias vcasn vcasp vdd_gain 0 ota_gain
Xdamping cm cm out_damping ibias vcasn vcasp vdd_damping 0 ota_damping

* The filter holds two loop OTAs. The offset is the v(inp) - v(inn) that makes the loop OTA's
* output current zero: Gm is the central difference over vid = -2 mV, 0 and +2 mV, and the
* offset is the linear zero of the output current from vid = 0.
.control
let step = 2m
op
let idd_loop_ua = -1e6 * i(Vdd_loop)
let idd_gain_ua = -1e6 * i(Vdd_gain)
let idd_damping_ua = -1e6 * i(Vdd_damping)
let idd_bias_ua = -1e6 * i(Vdd_bias)
let idd_total_ua = 2 * idd_loop_ua + idd_gain_ua + idd_damping_ua + idd_bias_ua
print idd_loop_ua
print idd_gain_ua
print idd_damping_ua
print idd_bias_ua
print idd_total_ua

dc Vid -$&step $&step $&step
let current = i(Vout_loop)
let gm = (current[2] - current[0]) / (2 * step)
let offset_loop_mv = -1000 * current[1] / gm
print offset_loop_mv
.endc
.end
