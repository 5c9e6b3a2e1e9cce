* ideal stand-ins for the OTA THD study: B-sources with a known cubic term, I = G (v - a3 v^3)
* v^3 = A^3 (3 sin(wt) - sin(3wt)) / 4, so with x = a3 A^2 / 4 the fundamental is G A (1 - 3x), the third
* harmonic G A x and THD = HD3 = x / (1 - 3x). At A = 141 mV (A^2 = 0.019881 V^2) the fundamental is cut by
* 3x = 2.98% on the loop (a3 = 2 / V^2), 5.96% on the gain (a3 = 4 / V^2) and 1.49% on the damping (a3 = 1 / V^2).
* The powers are written as products, because a B-source power takes the magnitude of its base.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 10u * (v(inp, inn) - 2 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 1u * (v(inp, inn) - 4 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 2u * (v(inp, inn) - 1 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends
