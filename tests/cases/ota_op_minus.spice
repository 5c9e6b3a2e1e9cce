* ideal stand-ins for the OTA op bench: known supply sinks, loop offset -3 mV and Gm 25 uS
* With ota_bias_ideal.spice (4 uA, with the bench's IBIAS on top) idd_loop_ua reads 6.0, idd_gain_ua 2.5,
* idd_damping_ua 1.5, idd_bias_ua 4.0 plus IBIAS and idd_total_ua 2 * 6 + 2.5 + 1.5 + 4 plus IBIAS.
* The loop's output current 25u * (v(inp) - v(inn) + 3m) is zero at -3 mV, so offset_loop_mv
* reads -3.00.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
Isupply VDD VSS 6u
Bout VSS out I = 25u * (v(inp, inn) + 3m)
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Isupply VDD VSS 2.5u
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
Isupply VDD VSS 1.5u
.ends
