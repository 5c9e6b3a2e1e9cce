* ideal stand-in for the bandpass vcm bench: VCCS and capacitors in the filter's loop, every OTA
* referred to VCM, with 80 fF from IN to VCM
* With the bench's 0.1 pF load on OUT, C7 reads 2.5 pF, so f0 = 805.28 kHz, Q = 8.4327 and the
* peak gain is 0.6667. The capacitor from IN is the only current of the VCM pin.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1u
G5 VSS OUT VCM OUT 1.5u
G2 VSS vm OUT VCM 12u
G3 VSS OUT VCM vm 8u
C7 OUT VSS 2.4p
C6 vm VSS 1.5p
Cpin IN VCM 80f
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
