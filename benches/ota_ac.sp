Yanora OTA ac bench: Gm, excess phase and output conductance at 1 MHz

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* GM
* Each input moves 0.5 V ac about VCM in opposite senses, so the differential input is 1 V and
* the current out of pin out reads as Gm. The outputs are held at VCM by 0 V sources.
Vinp gm_inp cm dc 0 ac 0.5
Vinn cm gm_inn dc 0 ac 0.5
Vout_loop out_loop cm 0
Vout_gain out_gain cm 0
Vout_damping out_damping cm 0
Vout_halved out_halved cm 0
Xloop gm_inp gm_inn out_loop ibias vcasn vcasp vdd 0 ota_loop
Xgain gm_inp gm_inn out_gain ibias vcasn vcasp vdd 0 ota_gain
Xdamping gm_inp gm_inn out_damping ibias vcasn vcasp vdd 0 ota_damping
Xhalved gm_inp gm_inn out_halved ibias vcasn vcasp vdd 0 ota_damping_tail_halved

* OUTPUT CONDUCTANCE
* Both inputs sit at VCM and 1 V ac drives out, so the current drawn from the source reads as
* the admittance looking into out.
Vgout_loop gout_loop cm dc 0 ac 1
Vgout_gain gout_gain cm dc 0 ac 1
Vgout_damping gout_damping cm dc 0 ac 1
Xloop_gout cm cm gout_loop ibias vcasn vcasp vdd 0 ota_loop
Xgain_gout cm cm gout_gain ibias vcasn vcasp vdd 0 ota_gain
Xdamping_gout cm cm gout_damping ibias vcasn vcasp vdd 0 ota_damping

* A lag reads positive. ph() is the four-quadrant angle in radians, so an OTA of the wrong sense
* reads near 180 degrees rather than near zero.
.control
ac lin 1 1meg 1meg

* transconductance
let gm_loop_us = 1e6 * real(i(Vout_loop))
let gm_gain_us = 1e6 * real(i(Vout_gain))
let gm_damping_us = 1e6 * real(i(Vout_damping))
let gm_halved_us = 1e6 * real(i(Vout_halved))

* excess phase
let theta_loop_deg = -180 / pi * ph(i(Vout_loop))
let theta_gain_deg = -180 / pi * ph(i(Vout_gain))
let theta_damping_deg = -180 / pi * ph(i(Vout_damping))

* output conductance
let gout_loop_ns = -1e9 * real(i(Vgout_loop))
let gout_gain_ns = -1e9 * real(i(Vgout_gain))
let gout_damping_ns = -1e9 * real(i(Vgout_damping))

* ratios
let loop_over_damping = gm_loop_us / gm_damping_us
let gain_over_damping = gm_gain_us / gm_damping_us
let halved_over_damping = gm_halved_us / gm_damping_us

print gm_loop_us
print gm_gain_us
print gm_damping_us
print gm_halved_us
print theta_loop_deg
print theta_gain_deg
print theta_damping_deg
print gout_loop_ns
print gout_gain_ns
print gout_damping_ns
print loop_over_damping
print gain_over_damping
print halved_over_damping
.endc
.end
