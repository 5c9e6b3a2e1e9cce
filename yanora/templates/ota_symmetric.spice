.subckt {cell} inp inn out vtail vcasn vcasp VDD VSS
* pair and degeneration
Xpair na nb inp inn sa sb VSS {pair}
Xdegeneration sa sb VSS {degeneration}
* tail halves
Xtail sa sb vtail vtail VSS VSS VSS {tail}
* cascodes
Xcascode pa pb vcasn vcasn na nb VSS {cascode}
* side a sources into out, side b sinks from it through the sink
Xload_a pa out vcasp VDD {load}
Xload_b pb pm vcasp VDD {load}
Xsink pm out VSS {sink}
.ends
