* ideal stand-in for bandpass: VCCS and capacitors in the filter's loop, with IBIAS into 100 kOhm
* With the bench's 0.1 pF load on OUT, C7 reads 2.0 pF. f0 = sqrt(gm2 gm3 / (C6 C7)) / (2 pi)
* = 871.73 kHz, between points of the coarse sweep, Q = sqrt(gm2 gm3 C7 / C6) / gm5 = 9.1287 and
* the peak gain is gm4 / gm5 = 1.25 (1.9382 dB).
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
