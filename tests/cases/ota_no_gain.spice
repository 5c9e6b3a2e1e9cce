* ideal stand-ins for every OTA cell with no gain: the inputs do nothing and out has only a resistor
* Gm reads zero, so every figure that divides by a Gm or a fundamental must void the run.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Rout out VSS 80meg
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Rout out VSS 80meg
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Rout out VSS 80meg
.ends

.subckt ota_damping_tail_halved inp inn out vtail vcasn vcasp VDD VSS
Rout out VSS 80meg
.ends
