* ideal stand-in for the bandpass op bench: 110 kOhm across the supply, OUT 7 mV below and vm 3 mV above VCM
* At 3.3 V the resistor draws 30 uA, so idd_ua reads 30 plus the bench's IBIAS, vo_offset_mv
* reads -7.0 and vm_offset_mv +3.0.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rsupply VDD VSS 110k
Vout OUT VCM -7m
Vvm vm VCM 3m
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
