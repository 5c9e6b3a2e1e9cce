Yanora OTA headroom bench: Vds - Vdsat of every device with inputs and outputs at VCM +- 141 mV

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u

* swing about VCM and its sign on each input and on the outputs
.param swing=141m
.param inp_sign=1
.param inn_sign=1
.param out_sign=1

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* OTAS
Vinp inp cm {inp_sign*swing}
Vinn inn cm {inn_sign*swing}
Vout out cm {out_sign*swing}
Xloop inp inn out ibias vcasn vcasp vdd 0 ota_loop
Xgain inp inn out ibias vcasn vcasp vdd 0 ota_gain
Xdamping inp inn out ibias vcasn vcasp vdd 0 ota_damping

* yanora.sim.headroom reads the tables between the point and end lines. altshow prints each
* device under its whole name, where the default show cuts names to 21 characters.
.control
set altshow
foreach inp_sign -1 1
  foreach inn_sign -1 1
    foreach out_sign -1 1
      alterparam inp_sign=$inp_sign
      alterparam inn_sign=$inn_sign
      alterparam out_sign=$out_sign
      reset
      op
      echo headroom point inp $inp_sign inn $inn_sign out $out_sign
      show all : vds vdss
      echo headroom end
    end
  end
end
.endc
.end
