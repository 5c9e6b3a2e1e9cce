* stand-in for mirror_cascoded_medium, an ideal copy 2% high
* The bench's bias diode alone sets vcas, which this stand-in leaves unloaded.
.subckt mirror_cascoded_medium iin iout vcas VDD
Vsense VDD iin 0
Fcopy VDD iout Vsense 1.02
.ends
