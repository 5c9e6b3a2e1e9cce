* stand-ins for the degeneration deck without a pair device: the loop OTA has only a resistor on out
* The deck's gm_pair_us reads a device that is not there, so the run must fail.
.subckt ota_loop_degeneration a b VSS
R1 a b 50k
.ends

.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Rout out VSS 80meg
.ends
