Yanora bandpass THD long run: 60 periods from rest at f0, against which the thd bench is held
* The test gives ibias_nominal, ibias_ratio, amplitude (the input peak, in V) and frequency (f0, in
* Hz) after the title, the values of the thd bench's last run at that bias.

.param cload=0.1p
.csparam f0={frequency}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Cload out 0 {cload}
Vin in cm dc 0 sin(0 {amplitude} {frequency})
Xdut in out cm ibias vdd 0 bandpass

* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* The filter starts at its operating point with no .ic and runs 60 periods at a largest step of
* 1/(200 f0). linearize puts the last period on 200 points, and the sums give the amplitudes of
* the fundamental and harmonics 2 to 9, as in the thd bench.
.control
let period = 1 / f0
let tstep = period / 200
let tstop = 60 * period
tran $&tstep $&tstop 0 $&tstep
linearize v(out)

* last period
let count = length(time)
let t = time[count - 201, count - 2]
let x = v(out)[count - 201, count - 2]
let x = x - mean(x)
let w = 2 * pi * f0

* harmonics
let first = 2 * sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
let rest = 0
foreach order 2 3 4 5 6 7 8 9
  let rest = rest + 4 * (mean(x * sin($order * w * t))^2 + mean(x * cos($order * w * t))^2)
end
let thd_long_pct = 100 * sqrt(rest) / first
let vout_long_mv = 1000 * first
print thd_long_pct
print vout_long_mv
.endc
.end
