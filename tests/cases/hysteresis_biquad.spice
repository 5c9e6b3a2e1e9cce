* ideal stand-in for bandpass: VCCS and capacitors in the filter's loop, linear at every input
* With the bench's 0.1 pF load on OUT, C7 reads 2.0 pF. f0 = sqrt(gm2 gm3 / (C6 C7)) / (2 pi)
* = 954.93 kHz, Q = sqrt(gm2 gm3 C7 / C6) / gm5 = 10 and the peak gain is gm4 / gm5 = 1.25
* (1.9382 dB). At 0.97 f0 the gain is 1.25 / sqrt(1 + Q^2 (0.97 - 1/0.97)^2) = 1.067472, or
* 0.567 dB, at every input peak.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 12u
G3 VSS OUT VCM vm 12u
C7 OUT VSS 1.9p
C6 vm VSS 2p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
