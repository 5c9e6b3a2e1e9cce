* two kit MOS for the tune bench's headroom table, each a diode on a copy of IBIAS
* The NMOS takes IBIAS and the PMOS 4 IBIAS, so each draws that from VDD on top of the law's
* stand-in, and both follow the trimmed bias. tests/cases/bandpass_tune_by_hand.sp holds the two
* alone.
.subckt tune_devices IBIAS VDD VSS
Bn VDD dn I = v(IBIAS) / 100k
XMn dn dn VSS VSS sg13_hv_nmos w=2u l=2u ng=1
Bp dp VSS I = 4 * v(IBIAS) / 100k
XMp dp dp VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
