* ideal stand-ins for the OTA HD3 bench with a loop fundamental just above the 1 pA floor
* The loop's gm of 8.6 pS gives a fundamental of 8.6p * 0.141 * (1 - 3x) = 1.18 pA, which the
* bench must take: with the cubic term of ota_hd3_cubic.spice hd3_loop_pct reads 1.00.
* The gain and damping stand-ins are linear, so hd3_gain_pct and hd3_damping_pct read near zero.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 8.6p * (v(inp, inn) - 1.953370 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1u
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1u
.ends
