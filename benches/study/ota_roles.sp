Yanora OTA role study: Gm, excess phase and admittances of each OTA cell driven as the filter drives it
* The study gives ibias_nominal, ibias_ratio and f_ac (the frequency of the one ac point, in Hz) after the title.

.csparam f_ac={f_ac}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
* Every OTA under test takes a bias cell of its own. With one bias cell for all, the drives of the
* other OTAs moved vtail and the cascode biases: at tt, nominal bias and 1 MHz, gout of ota_gain read
* 11.1 nS with every drive on and 6.5 nS with its own drive alone.
.subckt role_bias ibias vcasn vcasp vdd cm
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}
.ends

* GM IN EACH ROLE
* Each OTA takes 1 V ac on the input that the filter drives and VCM on the other, and its output is
* held at VCM by a 0 V source. The current of that source reads as the OTA's transfer, and the
* current of the drive reads as the input admittance with out held.
Xbias_gm2 ibias_gm2 vcasn_gm2 vcasp_gm2 vdd cm role_bias
Xbias_gm3 ibias_gm3 vcasn_gm3 vcasp_gm3 vdd cm role_bias
Xbias_gm4 ibias_gm4 vcasn_gm4 vcasp_gm4 vdd cm role_bias
Xbias_gm5 ibias_gm5 vcasn_gm5 vcasp_gm5 vdd cm role_bias
Vdrive_gm2 in_gm2 cm dc 0 ac 1
Vdrive_gm3 in_gm3 cm dc 0 ac 1
Vdrive_gm4 in_gm4 cm dc 0 ac 1
Vdrive_gm5 in_gm5 cm dc 0 ac 1
Vout_gm2 out_gm2 cm 0
Vout_gm3 out_gm3 cm 0
Vout_gm4 out_gm4 cm 0
Vout_gm5 out_gm5 cm 0
Xgm2 in_gm2 cm out_gm2 ibias_gm2 vcasn_gm2 vcasp_gm2 vdd 0 ota_loop
Xgm3 cm in_gm3 out_gm3 ibias_gm3 vcasn_gm3 vcasp_gm3 vdd 0 ota_loop
Xgm4 in_gm4 cm out_gm4 ibias_gm4 vcasn_gm4 vcasp_gm4 vdd 0 ota_gain
Xgm5 cm in_gm5 out_gm5 ibias_gm5 vcasn_gm5 vcasp_gm5 vdd 0 ota_damping

* OUTPUT ADMITTANCE
* Both inputs sit at VCM and 1 V ac drives out.
Xbias_loop ibias_loop vcasn_loop vcasp_loop vdd cm role_bias
Xbias_gain ibias_gain vcasn_gain vcasp_gain vdd cm role_bias
Xbias_damping ibias_damping vcasn_damping vcasp_damping vdd cm role_bias
Vgout_loop gout_loop cm dc 0 ac 1
Vgout_gain gout_gain cm dc 0 ac 1
Vgout_damping gout_damping cm dc 0 ac 1
Xloop_gout cm cm gout_loop ibias_loop vcasn_loop vcasp_loop vdd 0 ota_loop
Xgain_gout cm cm gout_gain ibias_gain vcasn_gain vcasp_gain vdd 0 ota_gain
Xdamping_gout cm cm gout_damping ibias_damping vcasn_damping vcasp_damping vdd 0 ota_damping

* A lag reads positive. gm3 and gm5 are driven on their (-) inputs, so their transfers are negated
* before any phase is read. ph() is the four-quadrant angle in radians, so an OTA of the wrong sense
* reads near 180 degrees rather than near zero. The current of a source flows from its + node through
* it, so the admittance that a drive sees is minus its current.
.control
ac lin 1 $&f_ac $&f_ac
let f_hz = real(frequency)
let w = 2 * pi * f_hz

* transfers
let h2 = i(Vout_gm2)
let h3 = -i(Vout_gm3)
let h4 = i(Vout_gm4)
let h5 = -i(Vout_gm5)

* transconductance
let gm2_us = 1e6 * mag(h2)
let gm3_us = 1e6 * mag(h3)
let gm4_us = 1e6 * mag(h4)
let gm5_us = 1e6 * mag(h5)

* excess phase
let theta_p_deg = -180 / pi * ph(h2 * h3)
let theta4_deg = -180 / pi * ph(h4)
let theta5_deg = -180 / pi * ph(h5)

* output admittance
let y_loop = -i(Vgout_loop)
let y_gain = -i(Vgout_gain)
let y_damping = -i(Vgout_damping)
let gout_loop_ns = 1e9 * real(y_loop)
let gout_gain_ns = 1e9 * real(y_gain)
let gout_damping_ns = 1e9 * real(y_damping)
let cout_loop_ff = 1e15 * imag(y_loop) / w
let cout_gain_ff = 1e15 * imag(y_gain) / w
let cout_damping_ff = 1e15 * imag(y_damping) / w

* input admittance
let y_loop_inp = -i(Vdrive_gm2)
let y_loop_inn = -i(Vdrive_gm3)
let y_damping_inn = -i(Vdrive_gm5)
let gin_loop_inp_ns = 1e9 * real(y_loop_inp)
let gin_loop_inn_ns = 1e9 * real(y_loop_inn)
let gin_damping_inn_ns = 1e9 * real(y_damping_inn)
let cin_loop_inp_ff = 1e15 * imag(y_loop_inp) / w
let cin_loop_inn_ff = 1e15 * imag(y_loop_inn) / w
let cin_damping_inn_ff = 1e15 * imag(y_damping_inn) / w

print f_hz
print gm2_us
print gm3_us
print gm4_us
print gm5_us
print theta_p_deg
print theta4_deg
print theta5_deg
print gout_loop_ns
print gout_gain_ns
print gout_damping_ns
print cout_loop_ff
print cout_gain_ff
print cout_damping_ff
print cin_loop_inp_ff
print cin_loop_inn_ff
print cin_damping_inn_ff
print gin_loop_inp_ns
print gin_loop_inn_ns
print gin_damping_inn_ns
.endc
.end
