Yanora bandpass THD bench: THD at f0 with 100 mVrms at OUT, at nominal bias and at the bias that gives 1.0 MHz

.param ibias_ratio=1
* nominal IBIAS of ota_bias
.param ibias_nominal=1.5u
.param cload=0.1p
* input peak, frequency and starting levels of vo and vm, set by the control block for each run
.param amplitude=0 frequency=1meg out_start={vdd/2} vm_start={vdd/2}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Cload out 0 {cload}
Vin in cm dc 0 ac 1 sin(0 {amplitude} {frequency})
Xdut in out cm ibias vdd 0 bandpass

* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(xdut.vcasn)={vdd/2+0.5} v(xdut.vcasp)={vdd-1.5}
.ic v(out)={out_start} v(xdut.vm)={vm_start}

* Each bias is measured by at most four transient runs. The first takes its input peak from the
* small-signal gain at f0, and each further run rescales it until the fundamental at OUT is within
* 3% of 141.4 mV. The second run scales the input by the ratio of 141.4 mV to what OUT reached, and
* later runs use the slope of ln(OUT) over ln(input) between the last two runs, because the
* filter's gain keeps falling as the input grows.
* A run starts from vo and vm at the linear steady state of a sine input from zero phase (the DC
* level plus the input peak times the imaginary part of the phasor), settles 20 periods and keeps
* the next one. linearize puts that period on 200 points, and the sums give the amplitudes of the
* fundamental and harmonics 2 to 9. Against 60 periods from rest at half the step, the THD read
* 0.5% low at tt and nominal bias and 0.3% high at the fast corner's trimmed bias, where it still
* rings by about 1% after 20 periods. With 10 periods of settling it read 8% high at tt.
* State lives in set variables, because each analysis makes a new plot and leaves the vectors of
* the last one behind.
* A peak gain under 0.01, an OUT that does not grow with the input or an OUT still outside 3%
* after the last run voids the run: ngspice stops with exit status 1 and prints no figure.
.control
set thd_target = 0.141421
foreach thd_pass 1 2

  * bias
  * trim.ngs leaves the peak variables of the trimmed circuit, and the nominal bias needs f0 and
  * the phasors alone.
  if $thd_pass = 1
    alterparam ibias_ratio=1
    reset
    set thd_ratio = 1
    set peak_f0_only
    source $ROOT/benches/peak.ngs
  else
    source $ROOT/benches/trim.ngs
    set thd_ratio = $trim_ratio
  end
  op
  let level = v(out)
  set thd_out_dc = "$&level"
  let level = v(xdut.vm)
  set thd_vm_dc = "$&level"

  * first input peak
  let gain = sqrt(($peak_re_vo) * ($peak_re_vo) + ($peak_im_vo) * ($peak_im_vo))
  if gain lt 0.01
    echo "Error: thd: the peak gain reads $&gain, under 0.01, at bias $thd_ratio"
    quit 1
  end
  let peak = $thd_target / gain
  set thd_amplitude = "$&peak"
  let period = 1 / $peak_f0_hz
  let tstep = period / 200
  let tstop = 21 * period
  let tmax = period / 100
  set thd_tstep = "$&tstep"
  set thd_tstop = "$&tstop"
  set thd_tmax = "$&tmax"

  set thd_within = 0
  set thd_runs = 0
  repeat 4
    let start = $thd_out_dc + $thd_amplitude * ($peak_im_vo)
    set thd_out_start = "$&start"
    let start = $thd_vm_dc + $thd_amplitude * ($peak_im_vm)
    set thd_vm_start = "$&start"
    alterparam amplitude=$thd_amplitude
    alterparam frequency=$peak_f0_hz
    alterparam out_start=$thd_out_start
    alterparam vm_start=$thd_vm_start
    reset
    tran $thd_tstep $thd_tstop 0 $thd_tmax
    linearize v(out)

    * last period
    let count = length(time)
    let t = time[count - 201, count - 2]
    let x = v(out)[count - 201, count - 2]
    let x = x - mean(x)
    let w = 2 * pi * $peak_f0_hz

    * harmonics
    let first = 2 * sqrt(mean(x * sin(w * t))^2 + mean(x * cos(w * t))^2)
    let rest = 0
    foreach order 2 3 4 5 6 7 8 9
      let rest = rest + 4 * (mean(x * sin($order * w * t))^2 + mean(x * cos($order * w * t))^2)
    end
    let thd = 100 * sqrt(rest) / first
    set thd_value = "$&thd"
    set thd_out = "$&first"
    let runs = $thd_runs + 1
    set thd_runs = "$&runs"
    echo "thd run: bias $thd_ratio, f0 $peak_f0_hz Hz, run $thd_runs, input $thd_amplitude V, OUT $thd_out V, THD $thd_value %"

    let within = abs(first / $thd_target - 1) le 0.03
    if within
      set thd_within = 1
      break
    end

    * rescale
    if $thd_runs = 1
      let slope = 1
    else
      let slope = ln($thd_out / $thd_out_last) / ln($thd_amplitude / $thd_amplitude_last)
      if slope le 0
        echo "Error: thd: OUT went from $thd_out_last V to $thd_out V while the input went from $thd_amplitude_last V to $thd_amplitude V at bias $thd_ratio"
        quit 1
      end
    end
    set thd_out_last = $thd_out
    set thd_amplitude_last = $thd_amplitude
    let peak = $thd_amplitude * exp(ln($thd_target / first) / slope)
    set thd_amplitude = "$&peak"
  end

  if $thd_within = 0
    echo "Error: thd: OUT reads $thd_out V peak at bias $thd_ratio after $thd_runs runs, outside 3% of 141.4 mV"
    quit 1
  end
  if $thd_pass = 1
    set thd_nominal = $thd_value
    set vout_nominal = $thd_out
  else
    set thd_trim = $thd_value
    set vout_trim = $thd_out
  end
end

let thd_nominal_pct = $thd_nominal
let thd_trim_pct = $thd_trim
let thd_pct = thd_nominal_pct
if $thd_trim > $thd_nominal
  let thd_pct = thd_trim_pct
end
let vout_nominal_mv = 1000 * $vout_nominal
let vout_trim_mv = 1000 * $vout_trim
let ibias_ratio_trim = $thd_ratio
print thd_pct
print thd_nominal_pct
print thd_trim_pct
print vout_nominal_mv
print vout_trim_mv
print ibias_ratio_trim
.endc
.end
