* ideal stand-in for bandpass: the linear loop of large_signal_biquad with gm4 at gm5/200
* With the bench's 0.1 pF load on OUT, C7 reads 2.0 pF like C6. gm2 = gm3 = 2 pi 1 MHz 2 pF puts f0 at
* 1.0 MHz and Q = 10, and the peak gain reads 0.005, under the deck's floor of 0.01.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 6.2831855n
G5 VSS OUT VCM OUT 1.2566371u
G2 VSS vm OUT VCM 12.566371u
G3 VSS OUT VCM vm 12.566371u
C7 OUT VSS 1.9p
C6 vm VSS 2p
Rbias IBIAS VSS 100k
Rcasn vcasn VSS 1meg
Rcasp VDD vcasp 1meg
.ends
