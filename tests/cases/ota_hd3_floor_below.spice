* ideal stand-ins for the OTA HD3 bench with a loop fundamental just below the 1 pA floor
* The loop's gm of 6.9 pS gives a fundamental of 6.9p * 0.141 * (1 - 3x) = 0.94 pA, which the
* bench must refuse: the run must be void. The gain and damping stand-ins are linear.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 6.9p * (v(inp, inn) - 1.953370 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1u
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1u
.ends
