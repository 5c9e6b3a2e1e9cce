.subckt {cell} inp inn out vtail vcasn vcasp VDD VSS
* pair and degeneration
Xpair na nb inp inn sa sb VSS {pair}
Xdegeneration sa sb VSS {degeneration}
* tail halves
Xtail sa sb vtail vtail VSS VSS VSS {tail}
* cascodes and load
Xcascode ca out vcasn vcasn na nb VSS {cascode}
Xload ca out vcasp VDD {load}
.ends
