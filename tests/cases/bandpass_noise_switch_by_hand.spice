Yanora bandpass noise switch by hand: on-resistance of the switch of bandpass_noise_switch.spice
* The switch as the noise bench biases it: gate at vdd, source at vdd/2, bulk at 0, and the drain
* moved 1 mV either side of the source.
Vdd vdd 0 {vdd}
Vsource source 0 {vdd/2}
Vdrain drain source 0
XMswitch drain vdd source 0 sg13_hv_nmos w=2u l=0.5u ng=1
.control
dc Vdrain -1m 1m 1m
let current = i(Vdrain)
let ron_ohm = -2m / (current[2] - current[0])
print ron_ohm
.endc
.end
