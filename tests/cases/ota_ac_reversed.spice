* ideal stand-ins for the OTA ac bench with the loop OTA of the wrong sense
* As ota_ac_first.spice, but the loop's VCCS draws current in at pin out for a positive input, so
* gm_loop_us reads -9.99924, theta_loop_deg -179.5 (a lag of 0.5 deg less half a turn) and
* loop_over_damping -10.0023. The other figures read as in ota_ac_first.spice.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 1.38892p
Gout out VSS y VSS 10u
Rout out VSS 80meg
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Gout VSS out x VSS 1.2u
Clead x out 6.66938f
Rout out VSS 40meg
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 2.77806p
Gout VSS out y VSS 1u
Rout out VSS 20meg
.ends

.subckt ota_damping_tail_halved inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 0.85u
.ends
