Yanora OTA degeneration study: pair device of the loop OTA and the DC resistance of its degeneration
* The study gives ibias_nominal and ibias_ratio after the title.

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* LOOP OTA
* Both inputs at VCM, output held at VCM
Vout out cm 0
Xloop cm cm out ibias vcasn vcasp vdd 0 ota_loop

* DEGENERATION
* 1 V across a copy of the loop OTA's degeneration subcircuit, its substrate at ground
Vres res 0 1
Xres res 0 0 ota_loop_degeneration

.control
op
let gm_pair_us = 1e6 * @n.xloop.xpair.xa1.nsg13_hv_nmos[gm]
let gmb_pair_us = 1e6 * @n.xloop.xpair.xa1.nsg13_hv_nmos[gmb]
let r_degeneration_kohm = -1e-3 / i(Vres)
print gm_pair_us
print gmb_pair_us
print r_degeneration_kohm
.endc
.end
