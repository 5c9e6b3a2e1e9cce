* ideal stand-ins for the OTA HD3 bench: B-sources with known square and cubic terms
* I = gm (v + a2 v^2 - a3 v^3) with v = A sin(wt), A = 141 mV. The square term makes only DC and
* the second harmonic. v^3 = A^3 (3 sin(wt) - sin(3wt)) / 4, so with x = a3 A^2 / 4 the fundamental
* is gm A (1 - 3x), the third harmonic gm A x, and HD3 = x / (1 - 3x). For HD3 = h, x = h / (1 + 3h)
* and a3 = 4x / A^2 with A^2 = 0.019881 V^2.
* hd3_loop_pct reads 1.00 (a3 = 1.953370 / V^2), with 3.6% of HD2 from a2 = 0.5 / V.
* hd3_gain_pct reads 2.00 (a3 = 3.796172 / V^2).
* hd3_damping_pct reads 4.00 (a3 = 7.185612 / V^2).
* The powers are written as products, because a B-source power takes the magnitude of its base
* (ngspice reads (-1.5)^3, (-1.5)**3 and pow(-1.5, 3) as +3.375).
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 10u * (v(inp, inn) + 0.5 * v(inp, inn) * v(inp, inn) - 1.953370 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 1u * (v(inp, inn) - 3.796172 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Bout VSS out I = 1u * (v(inp, inn) - 7.185612 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends
