* stand-in for pair_common_centroid_medium whose drain currents ignore the gates, so Gm is zero
.subckt pair_common_centroid_medium da db ga gb sa sb VSS
Vsource_a sa VSS 0
Vsource_b sb VSS 0
Idrain_a da VSS 2.5u
Idrain_b db VSS 2.5u
.ends
