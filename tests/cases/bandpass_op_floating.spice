* ideal stand-in for the bandpass op bench whose OUT and vm have no DC path
* OUT and vm see only their capacitors, so the DC of both is undefined and the run should be void.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rsupply VDD VSS 330k
C7 OUT VSS 2p
C6 vm VSS 2p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
