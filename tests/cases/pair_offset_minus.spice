* stand-in for pair_common_centroid_medium, ideal, offset -3 mV and Gm 25 uS
* Ia - Ib = 25u * (v(ga) - v(gb) + 3m) is zero at v(ga) - v(gb) = -3 mV, so offset_mv
* reads -3.00, and its slope is the Gm, so gm_us reads 25.0. The sources sit at VSS.
.subckt pair_common_centroid_medium da db ga gb sa sb VSS
Vsource_a sa VSS 0
Vsource_b sb VSS 0
Bdrain_a da VSS I = 2.5u + 12.5u * (v(ga) - v(gb) + 3m)
Bdrain_b db VSS I = 2.5u - 12.5u * (v(ga) - v(gb) + 3m)
.ends
