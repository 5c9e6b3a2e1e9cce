* ideal stand-ins for the OTA ac bench, each the larger of its ratio, lags on loop and damping
* The lag stand-ins put an RC pole of atan(w R C) before the VCCS, so the real part of Gm is
* gm cos^2(theta). The lead stand-in adds a capacitor from the input difference into out, which
* adds only an imaginary part. The resistor on out carries nothing while out is held at VCM.
* gm_loop_us reads 10 cos^2(0.5 deg) = 9.99924, theta_loop_deg +0.5, gout_loop_ns 12.5.
* gm_gain_us reads 1.2, theta_gain_deg -2.0, gout_gain_ns 25.0.
* gm_damping_us reads cos^2(1 deg) = 0.999695, theta_damping_deg +1.0, gout_damping_ns 50.0.
* gm_halved_us reads 0.85.
* loop_over_damping reads 10.0023, gain_over_damping 1.20037, halved_over_damping 0.850259.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 1.38892p
Gout VSS out y VSS 10u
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
