* stand-in for mirror_simple_medium, an ideal copy 2% low
.subckt mirror_simple_medium iin iout VSS
Vsense iin VSS 0
Fcopy iout VSS Vsense 0.98
.ends
