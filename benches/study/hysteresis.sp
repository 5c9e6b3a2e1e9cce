Yanora filter amplitude steps: the gain at a fixed frequency below f0 over a rising and a falling input, in one transient
* The driver gives the corner, ibias_nominal and ibias_ratio after the title, and a control block of its own
* that sets hysteresis_amplitudes (the rising input peaks in V), hysteresis_ratio (the drive frequency over
* the small-signal f0), hysteresis_most (the largest count of periods a step) and hysteresis_settle (the
* change of OUT over a period, in its peak-to-peak and its fundamental, under which a step has settled).

.param cload=0.1p

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Cload out 0 {cload}

* The operating point starts from these bias levels, as in the filter's own benches.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}

* DRIVE
* step.ngs alters the four DC sources between a stop and a resume. Bin reads 0 V at the operating point,
* so the ac source in series puts 1 V on IN for the peak search.
* Every step drives at the same frequency, so Bin follows the time alone and leaves vt0 and vph unread.
* step.ngs holds both at 0 while the frequency stays, so this is the same drive.
Vamp amp 0 dc 0
Vfreq freq 0 dc 1meg
Vt0 t0 0 dc 0
Vph ph 0 dc 0
Bin drive cm V = v(amp)*sin(6.283185307179586*v(freq)*time)
Vin in drive dc 0 ac 1
Xdut in out cm ibias vdd 0 bandpass

* The falling steps take the rising list in reverse, its top twice, so that every input is stepped once
* each way. A step line from step.ngs and the fourier tables of OUT and vm follow each step. Missing
* driver variables or a list under two steps stop ngspice with exit status 1.
.control
if ($?hysteresis_amplitudes eq 0) | ($?hysteresis_ratio eq 0) | ($?hysteresis_most eq 0) | ($?hysteresis_settle eq 0)
  echo "Error: hysteresis: the driver set no hysteresis_amplitudes, hysteresis_ratio, hysteresis_most or hysteresis_settle"
  quit 1
end
compose hysteresis_list values $hysteresis_amplitudes
let hysteresis_length = length(hysteresis_list)
if hysteresis_length lt 2
  echo "Error: hysteresis: $&hysteresis_length input peaks, fewer than two"
  quit 1
end
set hysteresis_count = "$&hysteresis_length"

* small-signal peak
source $ROOT/benches/peak.ngs
let f0_hz = $peak_f0_hz
let gain0_db = $peak_gain_db
let q0 = $peak_q
print f0_hz
print gain0_db
print q0

* steps
* The drive frequency is rounded to five digits, so that the fourier tables print every harmonic's
* frequency exactly in their six digits.
let hysteresis_f = $hysteresis_ratio * f0_hz
let hysteresis_digit = 10 ^ (floor(log10(hysteresis_f)) - 4)
let hysteresis_f = floor(hysteresis_f / hysteresis_digit + 0.5) * hysteresis_digit
let hysteresis_tmax = 1 / hysteresis_f / 100
set hysteresis_frequency = "$&hysteresis_f"
set step_tmax = "$&hysteresis_tmax"
set step_started = 0
set step_most = $hysteresis_most
set step_settle = $hysteresis_settle
set nfreqs = 10
save v(out) v(xdut.vm)
foreach hysteresis_falling 0 1
  set hysteresis_index = 0
  repeat $hysteresis_count
    let hysteresis_at = $hysteresis_index + $hysteresis_falling * ($hysteresis_count - 1 - 2 * $hysteresis_index)
    let hysteresis_peak = hysteresis_list[hysteresis_at]
    set step_amplitude = "$&hysteresis_peak"
    set step_frequency = $hysteresis_frequency
    echo "hysteresis: falling $hysteresis_falling input $step_amplitude"
    source $ROOT/benches/study/step.ngs
    fourier $step_frequency v(xdut.vm)
    let hysteresis_next = $hysteresis_index + 1
    set hysteresis_index = "$&hysteresis_next"
  end
end
.endc
.end
