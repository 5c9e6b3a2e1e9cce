* ideal stand-in for bandpass: the loop of VCCS and capacitors, with gm4 fed through an all-pass
* With the bench's 0.1 pF load on OUT, C7 reads 2.5 pF. f0 = gm / (2 pi C) = 763.944 kHz, Q =
* w0 C7 / gm5 = 30 and the peak gain is gm4 / gm5 = 1.25 (1.9382 dB). The all-pass (1 - s R C) /
* (1 + s R C) lags gm4 by 2 atan(w R C), 8.00 degrees at f0, and leaves |v(out)| alone.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
Rap IN ap 10k
Cap ap VCM 1.45681p
Eap1 twice VCM ap VCM 2
Eap2 inap twice IN VCM -1
G4 VSS OUT inap VCM 0.5u
G5 VSS OUT VCM OUT 0.4u
G2 VSS vm OUT VCM 12u
G3 VSS OUT VCM vm 12u
C7 OUT VSS 2.4p
C6 vm VSS 2.5p
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
