.subckt {cell} ibias vcasn vcasp VDD VSS
* NMOS cascode bias
Xreference ibias np VSS {reference}
Xfeed np vcasn VDD {feed}
Xstack vcasn nx vcasn nx nx VSS VSS {stack}
* PMOS cascode bias
Xcopy ibias vcasp VSS {copy}
Xdiode vcasp vcasp VDD {diode}
.ends
