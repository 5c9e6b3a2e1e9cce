* ideal stand-in for bandpass whose Gm follow powers of IBIAS
* IBIAS flows into 100 kOhm, so the ratio to the nominal 1.5 uA reads as r = v(IBIAS) / 0.15 V, and
* gmN = law_aN * r^law_pN, with the law's parameters from the test. With C7 = 1.9 pF and the bench's
* 0.1 pF load on OUT against C6 = 3 pF, f0 = sqrt(gm2 gm3 / (C6 C7)) / (2 pi),
* Q = sqrt(gm2 gm3 C7 / C6) / gm5 and the peak gain is gm4 / gm5. The cell draws 20 uA * r from
* VDD, and IBIAS comes on top. tune_devices holds what the headroom table reads.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
B4 VSS OUT I = {law_a4} * pow(v(IBIAS) / 0.15, {law_p4}) * v(IN, VCM)
B5 VSS OUT I = {law_a5} * pow(v(IBIAS) / 0.15, {law_p5}) * v(VCM, OUT)
B2 VSS vm I = {law_a2} * pow(v(IBIAS) / 0.15, {law_p2}) * v(OUT, VCM)
B3 VSS OUT I = {law_a3} * pow(v(IBIAS) / 0.15, {law_p3}) * v(VCM, vm)
C7 OUT VSS 1.9p
C6 vm VSS 3p
Rbias IBIAS VSS 100k
Bsupply VDD VSS I = 20u * v(IBIAS) / 0.15
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
Xdevices IBIAS VDD VSS tune_devices
.ends
