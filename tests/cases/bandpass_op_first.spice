* ideal stand-in for the bandpass op bench: 330 kOhm across the supply, OUT 3 mV and vm 7 mV below VCM
* At 3.3 V the resistor draws 10 uA, so idd_ua reads 10 plus the bench's IBIAS, vo_offset_mv
* reads +3.0 and vm_offset_mv -7.0.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rsupply VDD VSS 330k
Vout OUT VCM 3m
Vvm vm VCM -7m
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
