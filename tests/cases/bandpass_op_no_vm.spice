* ideal stand-in for the bandpass op bench without the node vm
* v(xdut.vm) does not exist, so vm_offset_mv cannot be formed and the run is void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rsupply VDD VSS 330k
Vout OUT VCM 3m
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
