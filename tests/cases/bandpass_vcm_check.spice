* ideal stand-in for the bandpass vcm bench whose gain moves with the DC of VCM
* bandpass_vcm_biquad.spice with a DC sink of 1 uA on the VCM pin and gm4 scaled by
* 1 + beta (v(VCM) - v(VDD) / 2), with beta as a parameter after the title. A source impedance r
* moves VCM by -r 1 uA in DC, which the linear solution at r = 0 does not see, so the check with the
* resistor in place reads off 1% by an amount that beta sets.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
B4 VSS OUT I = 1.5u * (1 + {beta} * (v(VCM) - v(VDD) / 2)) * v(IN, VCM)
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Cpin IN VCM 20f
Isink VCM VSS 1u
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
