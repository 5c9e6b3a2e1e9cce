* stand-ins for the degeneration deck: an ideal 50 kOhm degeneration, and a loop OTA whose pair
* device A is a kit NMOS held by ideal sources at Vd = 2 V, Vg = 1.5 V and Vs = 0.7 V, its bulk on
* VSS, as in ota_degeneration_by_hand.sp.
* r_degeneration_kohm reads 50.
.subckt ota_loop_degeneration a b VSS
R1 a b 50k
.ends

.subckt ota_loop_pair da db ga gb sa sb VSS
XA1 da ga sa VSS sg13_hv_nmos w=6.7u l=1.15u ng=2
.ends

.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Vd d VSS 2
Vg g VSS 1.5
Vs s VSS 0.7
Xpair d d g g s s VSS ota_loop_pair
Rout out VSS 80meg
.ends
