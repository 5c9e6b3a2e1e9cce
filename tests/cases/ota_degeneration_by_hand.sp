Yanora degeneration deck by hand: gm and gmb of a kit NMOS from central differences
* The device of ota_degeneration_device.spice at Vd = 2 V, Vg = 1.5 V, Vs = 0.7 V and its bulk
* at 0 V. gm is dId/dVg with the rest held, gmb is dId/dVb with the rest held.

Vd d 0 2
Vg g 0 1.5
Vs s 0 0.7
Vb b 0 0
XA1 d g s b sg13_hv_nmos w=6.7u l=1.15u ng=2

* At the default tolerances the currents 2 mV apart carry Newton's residue, and gm read 0.4% low.
.option reltol=1e-7 abstol=1e-16

.control
dc Vg 1.499 1.501 1m
let current = -i(Vd)
let gm_us = 1e6 * (current[2] - current[0]) / 2m
print gm_us
dc Vb -1m 1m 1m
let current = -i(Vd)
let gmb_us = 1e6 * (current[2] - current[0]) / 2m
print gmb_us
.endc
.end
