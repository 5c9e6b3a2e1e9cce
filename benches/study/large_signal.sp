Yanora bandpass large-signal frequency study: gain and THD of OUT over a frequency grid at one input peak, rising and then falling
* The study gives ibias_nominal, ibias_ratio, out_mvrms and trim (0 for nominal bias, 1 for the bias that
* gives 1.0 MHz) after the title.

.param cload=0.1p
.csparam out_mvrms={out_mvrms}
.csparam trim={trim}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Cload out 0 {cload}
Xdut in out cm ibias vdd 0 bandpass

* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* DRIVE
* step.ngs alters the four DC sources between a stop and a resume of one transient. The B-source is
* 0 V at the operating point, so the peak search sees the 1 V ac of Vin alone on IN.
Vamp amp 0 dc 0
Vfreq freq 0 dc 1meg
Vt0 t0 0 dc 0
Vph ph 0 dc 0
Bin drive cm V = v(amp)*sin(v(ph) + 6.283185307179586*v(freq)*(time - v(t0)))
Vin in drive dc 0 ac 1

* The grid runs in ratios of the small-signal f0 from 0.900 to 1.030 in steps of 0.005, rising and
* then falling over the same points, and every step starts from the state of the step before. A
* step settles when the peak-to-peak and the fundamental of OUT over a period both move by under
* 0.1% from the period before, or is printed unsettled after 200 periods. The largest time step is
* 1/(100 f0), as in the thd bench.
* The frequency of a step keeps the 6 digits of a set variable, and numdgt = 9 makes the fourier
* table print it and its harmonics without rounding.
.control
save v(out) v(xdut.vm)
set numdgt = 9

* small-signal peak
if trim eq 1
  source $ROOT/benches/trim.ngs
  set large_ratio = $trim_ratio
else
  set peak_f0_only
  source $ROOT/benches/peak.ngs
  set large_ratio = 1
end
let gain = 10 ^ ($peak_gain_db / 20)
if gain lt 0.01
  echo "Error: large signal: the peak gain reads $&gain, under 0.01, at bias $large_ratio"
  quit 1
end
let input = sqrt(2) * out_mvrms / 1000 / gain
let f0_hz = $peak_f0_hz
let gain0_db = $peak_gain_db
let ibias_ratio = $large_ratio
let input_mv = 1000 * input
print f0_hz
print gain0_db
print ibias_ratio
print input_mv

* STEPS
delete all
save v(out)
set nfreqs = 10
set step_started = 0
set step_most = 200
set step_settle = 0.001
let tmax = 1 / (100 * $peak_f0_hz)
set step_tmax = "$&tmax"
set step_amplitude = "$&input"
set large_f0 = $peak_f0_hz

foreach ratio 0.900 0.905 0.910 0.915 0.920 0.925 0.930 0.935 0.940 0.945 0.950 0.955 0.960 0.965 0.970 0.975 0.980 0.985 0.990 0.995 1.000 1.005 1.010 1.015 1.020 1.025 1.030
  let frequency = $ratio * $large_f0
  set step_frequency = "$&frequency"
  echo "large signal: direction up ratio $ratio"
  source $ROOT/benches/study/step.ngs
end
foreach ratio 1.030 1.025 1.020 1.015 1.010 1.005 1.000 0.995 0.990 0.985 0.980 0.975 0.970 0.965 0.960 0.955 0.950 0.945 0.940 0.935 0.930 0.925 0.920 0.915 0.910 0.905 0.900
  let frequency = $ratio * $large_f0
  set step_frequency = "$&frequency"
  echo "large signal: direction down ratio $ratio"
  source $ROOT/benches/study/step.ngs
end
.endc
.end
