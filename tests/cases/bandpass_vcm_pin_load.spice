* ideal stand-in for the bandpass vcm bench: bandpass_vcm_biquad.spice with a load on the VCM pin
* cself and rself come as parameters after the title. They load the pin alone, so the ripple gains
* keep their values, and only the source impedance changes.
.subckt bandpass IN OUT VCM IBIAS VDD VSS
G4 VSS OUT IN VCM 1.5u
G5 VSS OUT VCM OUT 1.2u
G2 VSS vm OUT VCM 10u
G3 VSS OUT VCM vm 18u
C7 OUT VSS 1.9p
C6 vm VSS 3p
Cpin IN VCM 20f
Cself VCM VSS {cself}
Rself VCM VSS {rself}
Rbias IBIAS VSS 100k
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
