.subckt {cell} IN OUT VCM IBIAS VDD VSS
* bias
Xbias IBIAS VCM vcasn vcasp VDD VSS {bias}
* gain and damping into vo
Xgm4 IN VCM OUT IBIAS vcasn vcasp VDD VSS {gm4}
Xgm5 VCM OUT OUT IBIAS vcasn vcasp VDD VSS {gm5}
* loop of two integrators
Xgm2 OUT VCM vm IBIAS vcasn vcasp VDD VSS {gm2}
Xgm3 VCM vm OUT IBIAS vcasn vcasp VDD VSS {gm3}
* integrating capacitors, both sides of each array on its node
Xc7 OUT OUT VSS {c7}
Xc6 vm vm VSS {c6}
.ends
