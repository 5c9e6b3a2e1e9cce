* stand-in for the bandpass noise bench: OUT is a fully-on kit NMOS to VCM, with a noiseless gain
* The switch's gate sits at VDD and its bulk at VSS, and no DC flows through it, so it reads as its
* on-resistance, which bandpass_noise_switch_by_hand.spice measures with the same device and bias.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
XMswitch OUT VDD VCM VSS sg13_hv_nmos w=2u l=0.5u ng=1
Gin VSS OUT IN VCM 1m
Vvm vm VCM 0
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
