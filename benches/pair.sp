Yanora pair bench: input offset of the medium common-centroid pair

* tail current of each half
.param itail=2.5u

Vdd vdd 0 {vdd}

* GATES
Vcm cm 0 {vdd/2}
Vid id 0 0
Ega ga cm id 0 0.5
Egb gb cm id 0 -0.5

* PAIR
* Both drains sit at vdd/2, the gate level, so the pair stays saturated at every corner.
Vda vdd da {vdd/2}
Vdb vdd db {vdd/2}
Xpair da db ga gb sa sb 0 pair_common_centroid_medium
Xdegeneration sa sb 0 rppd_segment_medium
Itail_a sa 0 {itail}
Itail_b sb 0 {itail}

* The offset is the v(ga) - v(gb) that makes the drain currents equal, so a pair whose A side
* carries more current at vid = 0 reads a negative offset. Gm is the central difference over
* vid = -1 mV, 0 and +1 mV, and the offset is the linear zero of Ia - Ib from vid = 0.
.control
let step = 1m
dc Vid -$&step $&step $&step
let difference = i(Vda) - i(Vdb)
let gm = (difference[2] - difference[0]) / (2 * step)
let offset_mv = -1000 * difference[1] / gm
let gm_us = 1e6 * gm
print offset_mv
print gm_us
.endc
.end
