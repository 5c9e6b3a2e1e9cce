* ideal stand-ins for the OTA role study, lags everywhere, gm2 above gm3
* Each path puts an RC pole of atan(w 1k C) after its input, so a lag of theta reads gm cos(theta).
* The loop OTA takes its two inputs on paths of their own, inp with 12 uS and a lag of 0.3 deg, inn
* with 8 uS and a lag of 0.5 deg. The input conductances are VCCS of their own node.
* At 1 MHz: gm2_us 11.99984, gm3_us 7.99970, gm4_us 1.496346, gm5_us 1.989044, theta_p_deg 0.8,
* theta4_deg 4.0, theta5_deg 6.0, gout 5, 10 and 20 nS, cout 2, 3 and 5 fF (loop, gain, damping),
* cin_loop_inp_ff 10, cin_loop_inn_ff 14, cin_damping_inn_ff 18, gin 1, 2 and 3 nS in the same order.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Ep xp VSS inp VSS 1
Rp xp yp 1k
Cp yp VSS 0.833341p
Gp VSS out yp VSS 12u
En xn VSS inn VSS 1
Rn xn yn 1k
Cn yn VSS 1.38892p
Gn out VSS yn VSS 8u
Rout out VSS 200meg
Cout out VSS 2f
Cinp inp VSS 10f
Cinn inn VSS 14f
Ginp inp VSS inp VSS 1n
Ginn inn VSS inn VSS 2n
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 11.1292p
Gout VSS out y VSS 1.5u
Rout out VSS 100meg
Cout out VSS 3f
Cinp inp VSS 40f
Cinn inn VSS 35f
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 16.7279p
Gout VSS out y VSS 2u
Rout out VSS 50meg
Cout out VSS 5f
Cinp inp VSS 30f
Cinn inn VSS 18f
Ginp inp VSS inp VSS 4n
Ginn inn VSS inn VSS 3n
.ends
