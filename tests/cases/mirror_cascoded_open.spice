* stand-in for mirror_cascoded_medium with its input open, so the bench cannot converge
.subckt mirror_cascoded_medium iin iout vcas VDD
Rout VDD iout 1meg
.ends
