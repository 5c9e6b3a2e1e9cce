Yanora caparray bench: A/B ratio error of the medium MIM array

* The top plates sit at vdd/2, where the filter holds vo and vm, and the bottom plate c on VSS.
* c carries the signal and both top plates are held, so that each source carries its own side's
* current to c alone and the a to b coupling carries none. The array is linear, so one
* frequency, the filter's f0, gives both capacitances.
Vc c 0 dc 0 ac 1
Va a 0 {vdd/2}
Vb b 0 {vdd/2}
Xarray a b c cap_array_medium

.control
ac lin 1 1meg 1meg
let ca_ff = 1e15 * imag(i(Va)) / (2 * pi * real(frequency))
let cb_ff = 1e15 * imag(i(Vb)) / (2 * pi * real(frequency))
let ratio_error_pct = 100 * (ca_ff / cb_ff - 1)
print ratio_error_pct
print ca_ff
print cb_ff
.endc
.end
