* ideal stand-in for the bandpass vcm bench: VCCS and capacitors in the filter's loop, every OTA
* referred to VCM, with 20 fF from IN to VCM
* With the bench's 0.1 pF load on OUT, C7 reads 2.0 pF, so f0 = 871.73 kHz, Q = 9.1287 and the
* peak gain is 1.25. The capacitor from IN is the only current of the VCM pin.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Cpin IN VCM 20f
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
