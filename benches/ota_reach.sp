Yanora OTA reach bench: Gm at 0.25x and 4x IBIAS against Gm at 1x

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
* 1 V ac differential about VCM, outputs held at VCM by 0 V sources
Vinp inp cm dc 0 ac 0.5
Vinn cm inn dc 0 ac 0.5
Vout_loop out_loop cm 0
Vout_gain out_gain cm 0
Vout_damping out_damping cm 0
Xloop inp inn out_loop ibias vcasn vcasp vdd 0 ota_loop
Xgain inp inn out_gain ibias vcasn vcasp vdd 0 ota_gain
Xdamping inp inn out_damping ibias vcasn vcasp vdd 0 ota_damping

* Each bias point leaves its Gm in a plot of its own, and the plot's name is kept under the
* point's name, so the figures do not depend on the order of the list below.
.control
foreach ratio 0.25 1 4
  alterparam ibias_ratio=$ratio
  reset
  ac lin 1 1meg 1meg
  let gm_loop = real(i(Vout_loop))
  let gm_gain = real(i(Vout_gain))
  let gm_damping = real(i(Vout_damping))
  if $ratio = 0.25
    set low = $curplot
  end
  if $ratio = 1
    set nominal = $curplot
  end
  if $ratio = 4
    set high = $curplot
  end
end

let reach_up_loop = {$high}.gm_loop / {$nominal}.gm_loop
let reach_down_loop = {$low}.gm_loop / {$nominal}.gm_loop
let reach_up_gain = {$high}.gm_gain / {$nominal}.gm_gain
let reach_down_gain = {$low}.gm_gain / {$nominal}.gm_gain
let reach_up_damping = {$high}.gm_damping / {$nominal}.gm_damping
let reach_down_damping = {$low}.gm_damping / {$nominal}.gm_damping
print reach_up_loop
print reach_down_loop
print reach_up_gain
print reach_down_gain
print reach_up_damping
print reach_down_damping
.endc
.end
