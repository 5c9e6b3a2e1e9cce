Yanora headroom by hand: each device of ota_headroom_devices.spice alone at its least point

* Each input and out sit at vdd/2 +- 141 mV, and the bias diode carries the bench's nominal IBIAS,
* which the test gives as ibias_nominal.
Vdd vdd 0 {vdd}
Vlow low 0 {vdd/2 - 141m}
Vhigh high 0 {vdd/2 + 141m}
Ibias vdd bias {ibias_nominal}

XMloop low high 0 0 sg13_hv_nmos w=1u l=1u ng=1
XMgain low high 0 0 sg13_hv_nmos w=4u l=0.5u ng=1
XMdamping high low vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMbias bias bias 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
op
let loop_mv = 1000 * (abs(@n.xmloop.nsg13_hv_nmos[vds]) - abs(@n.xmloop.nsg13_hv_nmos[vdss]))
let gain_mv = 1000 * (abs(@n.xmgain.nsg13_hv_nmos[vds]) - abs(@n.xmgain.nsg13_hv_nmos[vdss]))
let damping_mv = 1000 * (abs(@n.xmdamping.nsg13_hv_pmos[vds]) - abs(@n.xmdamping.nsg13_hv_pmos[vdss]))
let bias_mv = 1000 * (abs(@n.xmbias.nsg13_hv_nmos[vds]) - abs(@n.xmbias.nsg13_hv_nmos[vdss]))
print loop_mv
print gain_mv
print damping_mv
print bias_mv
.endc
.end
