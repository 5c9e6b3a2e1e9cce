Yanora OTA HD3 bench: third harmonic of the output current at 141 mV peak, 1 MHz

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

* SIGNAL
* 141 mV peak differential, half on each input in opposite senses, outputs held at VCM
Vinp inp cm dc 0 sin(0 70.5m 1meg)
Vinn cm inn dc 0 sin(0 70.5m 1meg)
Vout_loop out_loop cm 0
Vout_gain out_gain cm 0
Vout_damping out_damping cm 0
Xloop inp inn out_loop ibias vcasn vcasp vdd 0 ota_loop
Xgain inp inn out_gain ibias vcasn vcasp vdd 0 ota_gain
Xdamping inp inn out_damping ibias vcasn vcasp vdd 0 ota_damping

* Only the period from 3 us to 4 us is kept. linearize puts it on 401 points 2.5 ns apart, and
* the last point repeats the first, so the Fourier sums run over the first 400 and give the
* amplitudes of the fundamental and the third harmonic. The sums of an OTA without gain leave a
* fundamental of rounding noise, so a fundamental under 1 pA is made zero and its division voids
* the run.
.control
tran 2.5n 4u 3u 2.5n
linearize i(Vout_loop) i(Vout_gain) i(Vout_damping)
let t = time[0,399]
let w = 2 * pi * 1e6

* loop
let x = Vout_loop#branch[0,399]
let first = 2 * sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
let third = 2 * sqrt(mean(x * sin(3 * w * t))^2 + mean(x * cos(3 * w * t))^2)
let hd3_loop_pct = 100 * third / (first * (first gt 1p))

* gain
let x = Vout_gain#branch[0,399]
let first = 2 * sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
let third = 2 * sqrt(mean(x * sin(3 * w * t))^2 + mean(x * cos(3 * w * t))^2)
let hd3_gain_pct = 100 * third / (first * (first gt 1p))

* damping
let x = Vout_damping#branch[0,399]
let first = 2 * sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
let third = 2 * sqrt(mean(x * sin(3 * w * t))^2 + mean(x * cos(3 * w * t))^2)
let hd3_damping_pct = 100 * third / (first * (first gt 1p))

print hd3_loop_pct
print hd3_gain_pct
print hd3_damping_pct
.endc
.end
