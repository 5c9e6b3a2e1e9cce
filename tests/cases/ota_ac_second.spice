* ideal stand-ins for the OTA ac bench, each the smaller of its ratio, leads on loop and damping
* Built as in ota_ac_first.spice with the lags and leads swapped and the conductances reversed.
* gm_loop_us reads 0.1, theta_loop_deg -0.5, gout_loop_ns 50.0.
* gm_gain_us reads 0.8 cos^2(2 deg) = 0.799026, theta_gain_deg +2.0, gout_gain_ns 25.0.
* gm_damping_us reads 1.0, theta_damping_deg -1.0, gout_damping_ns 12.5.
* gm_halved_us reads 1.15.
* loop_over_damping reads 0.1, gain_over_damping 0.799026, halved_over_damping 1.15.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Gout VSS out x VSS 0.1u
Clead x out 0.138892f
Rout out VSS 20meg
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 5.55781p
Gout VSS out y VSS 0.8u
Rout out VSS 40meg
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Gout VSS out x VSS 1u
Clead x out 2.77806f
Rout out VSS 80meg
.ends

.subckt ota_damping_tail_halved inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1.15u
.ends
