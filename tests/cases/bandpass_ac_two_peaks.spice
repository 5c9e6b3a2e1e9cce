* ideal stand-in for bandpass with two resonators, at 0.7 MHz (Q = 15) and 1.6 MHz (Q = 12)
* OUT reads VCM plus both resonator nodes, whose peak gains come from the test as peaks_low and
* peaks_high. Each resonator has 2 pF on each node, gm2 = gm3 = 2 pi f0 2 pF and gm5 = gm2 / Q.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4a VSS a IN VCM {peaks_low * 6.283185307179586 * 0.7meg * 2p / 15}
G5a VSS a VCM a {6.283185307179586 * 0.7meg * 2p / 15}
G2a VSS vm a VCM {6.283185307179586 * 0.7meg * 2p}
G3a VSS a VCM vm {6.283185307179586 * 0.7meg * 2p}
Ca a VSS 2p
C6a vm VSS 2p
G4b VSS b IN VCM {peaks_high * 6.283185307179586 * 1.6meg * 2p / 12}
G5b VSS b VCM b {6.283185307179586 * 1.6meg * 2p / 12}
G2b VSS bm b VCM {6.283185307179586 * 1.6meg * 2p}
G3b VSS b VCM bm {6.283185307179586 * 1.6meg * 2p}
Cb b VSS 2p
C6b bm VSS 2p
Bout OUT VSS V = v(VCM) + v(a, VCM) + v(b, VCM)
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
