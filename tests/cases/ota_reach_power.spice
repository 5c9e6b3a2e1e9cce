* ideal stand-ins for the OTA reach bench whose Gm goes as a power of the bias current
* ota_bias_ideal.spice makes v(vtail) proportional to IBIAS, and Gm goes as a power of v(vtail),
* so the ratios do not depend on the nominal IBIAS: I^0.5 on loop, I^0.25 on gain and I^1 on damping.
* reach_up_loop reads 2.0 and reach_down_loop 0.5.
* reach_up_gain reads 4^0.25 = 1.41421 and reach_down_gain 0.25^0.25 = 0.707107.
* reach_up_damping reads 4.0 and reach_down_damping 0.25.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 10u * sqrt(v(vtail, VSS) / 0.5) * (v(inp) - v(inn))
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 1.2u * sqrt(sqrt(v(vtail, VSS) / 0.5)) * (v(inp) - v(inn))
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 1u * v(vtail, VSS) / 0.5 * (v(inp) - v(inn))
.ends
