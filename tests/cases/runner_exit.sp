runner case: an unknown subcircuit, so ngspice exits non-zero
V1 top 0 1
X1 top 0 nosuchcell
.end
