Yanora OTA cells: operating point of each cell as a unity-gain follower
* Every OTA takes VCM on inp and its own out on inn; one ota_bias biases them all.
* ibias comes in as a parameter, in uA.

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias {ibias*1u}
Vsupply vdd vdd_cells 0

Xbias ibias vcm vcasn vcasp vdd_cells 0 ota_bias
Xloop vcm out_loop out_loop ibias vcasn vcasp vdd_cells 0 ota_loop
Xgain vcm out_gain out_gain ibias vcasn vcasp vdd_cells 0 ota_gain
Xdamping vcm out_damping out_damping ibias vcasn vcasp vdd_cells 0 ota_damping
Xhalved vcm out_halved out_halved ibias vcasn vcasp vdd_cells 0 ota_damping_tail_halved

.control
op
let loop_offset_mv = 1000 * (v(out_loop) - v(vcm))
let gain_offset_mv = 1000 * (v(out_gain) - v(vcm))
let damping_offset_mv = 1000 * (v(out_damping) - v(vcm))
let halved_offset_mv = 1000 * (v(out_halved) - v(vcm))
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
let ibias_v = v(ibias)
let supply_ua = 1e6 * i(Vsupply)
print loop_offset_mv
print gain_offset_mv
print damping_offset_mv
print halved_offset_mv
print vcasn_v
print vcasp_v
print ibias_v
print supply_ua
.endc
.end
