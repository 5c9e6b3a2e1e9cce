Yanora study: Gm of two loop OTAs on one bias cell under mismatch
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}
Vinp inp cm dc 0 ac 0.5
Vinn cm inn dc 0 ac 0.5
Vout_a out_a cm 0
Vout_b out_b cm 0
Xa inp inn out_a ibias vcasn vcasp vdd 0 ota_loop
Xb inp inn out_b ibias vcasn vcasp vdd 0 ota_loop

* Both OTAs take 1 V ac differential about VCM, outputs held at VCM, so each output current reads
* as its Gm.
.control
ac lin 1 1meg 1meg
let gm_a_us = 1e6 * real(i(Vout_a))
let gm_b_us = 1e6 * real(i(Vout_b))
print gm_a_us
print gm_b_us
.endc
.end
