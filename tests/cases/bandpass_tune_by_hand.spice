Yanora tune headroom by hand: the two diodes of bandpass_tune_devices.spice alone

* IBIAS reads 1.5 uA times the ratio, which the test gives as hand_ratio.
Vdd vdd 0 {vdd}
In vdd dn {1.5u*hand_ratio}
XMn dn dn 0 0 sg13_hv_nmos w=2u l=2u ng=1
Ip dp 0 {6u*hand_ratio}
XMp dp dp vdd vdd sg13_hv_pmos w=2u l=1u ng=1

.control
op
let nmos_mv = 1000 * (abs(@n.xmn.nsg13_hv_nmos[vds]) - abs(@n.xmn.nsg13_hv_nmos[vdss]))
let pmos_mv = 1000 * (abs(@n.xmp.nsg13_hv_pmos[vds]) - abs(@n.xmp.nsg13_hv_pmos[vdss]))
print nmos_mv
print pmos_mv
.endc
.end
