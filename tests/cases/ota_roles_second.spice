* ideal stand-ins for the OTA role study, leads on gm2, gm4 and gm5, gm3 above gm2
* A lead path drives 1 mS into 1k in series with L, so its node reads 1 + j w L / 1k and a lead of
* theta reads gm / cos(theta). The loop OTA's inp takes 8 uS and a lead of 0.6 deg, its inn 12 uS and
* a lag of 0.2 deg, so the product leads by 0.4 deg. Every figure stands in the other order to
* ota_roles_first.spice.
* At 1 MHz: gm2_us 8.000439, gm3_us 11.99993, gm4_us 2.500381, gm5_us 1.251716, theta_p_deg -0.4,
* theta4_deg -1.0, theta5_deg -3.0, gout 25, 12.5 and 4 nS, cout 6, 4 and 1 fF (loop, gain, damping),
* cin_loop_inp_ff 16, cin_loop_inn_ff 12, cin_damping_inn_ff 7, gin 0.5, -0.5 and -1.5 nS in the same order.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Gp VSS xp inp VSS 1m
Rp xp zp 1k
Lp zp VSS 1.66673u
Gpout VSS out xp VSS 8u
En xn VSS inn VSS 1
Rn xn yn 1k
Cn yn VSS 0.555558p
Gn out VSS yn VSS 12u
Rout out VSS 40meg
Cout out VSS 6f
Cinp inp VSS 16f
Cinn inn VSS 12f
Ginp inp VSS inp VSS 0.5n
Ginn inn VSS inn VSS -0.5n
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Gdiff VSS x inp inn 1m
Rlead x z 1k
Llead z VSS 2.77806u
Gout VSS out x VSS 2.5u
Rout out VSS 80meg
Cout out VSS 4f
Cinp inp VSS 40f
Cinn inn VSS 35f
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Gdiff VSS x inp inn 1m
Rlead x z 1k
Llead z VSS 8.34096u
Gout VSS out x VSS 1.25u
Rout out VSS 250meg
Cout out VSS 1f
Cinp inp VSS 30f
Cinn inn VSS 7f
Ginp inp VSS inp VSS 4n
Ginn inn VSS inn VSS -1.5n
.ends
