* stand-in for mirror_cascoded_medium, an ideal copy 2% low
* The bench's bias diode alone sets vcas, which this stand-in leaves unloaded.
.subckt mirror_cascoded_medium iin iout vcas VDD
Vsense VDD iin 0
Fcopy VDD iout Vsense 0.98
.ends
