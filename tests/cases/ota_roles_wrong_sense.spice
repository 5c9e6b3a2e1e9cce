* ideal stand-ins for the OTA role study, of the wrong sense on the loop OTA's inn and on the gain and damping OTAs
* As ota_roles_first.spice, but the loop OTA's inn path and the VCCS of ota_gain and ota_damping are
* turned round. At 1 MHz theta_p_deg reads 0.8 - 180 = -179.2, theta4_deg 4 - 180 = -176 and
* theta5_deg 6 - 180 = -174. Every magnitude and admittance reads as in ota_roles_first.spice.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Ep xp VSS inp VSS 1
Rp xp yp 1k
Cp yp VSS 0.833341p
Gp VSS out yp VSS 12u
En xn VSS inn VSS 1
Rn xn yn 1k
Cn yn VSS 1.38892p
Gn VSS out yn VSS 8u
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
Gout out VSS y VSS 1.5u
Rout out VSS 100meg
Cout out VSS 3f
Cinp inp VSS 40f
Cinn inn VSS 35f
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Ediff x VSS inp inn 1
Rpole x y 1k
Cpole y VSS 16.7279p
Gout out VSS y VSS 2u
Rout out VSS 50meg
Cout out VSS 5f
Cinp inp VSS 30f
Cinn inn VSS 18f
Ginp inp VSS inp VSS 4n
Ginn inn VSS inn VSS 3n
.ends
