* ideal stand-ins for the OTA headroom bench, one kit MOS in each cell
* Each device's Vds is set by out and its Vgs by one input, and Vdsat grows with Vgs, so its least
* Vds - Vdsat lies where out leaves it the least Vds and its gate the largest Vgs:
* xloop (NMOS, gate on inp) at inp +1, out -1; xgain (NMOS, gate on inn) at inn +1, out -1;
* xdamping (PMOS from VDD, gate on inp) at inp -1, out +1; xbias is a diode at every point.
* The deck ota_headroom_by_hand.sp holds each device alone at that point, and headroom_NAME_mv
* must read its |vds| - |vdss|. The rppd in the loop cell prints no vds and must be passed over.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
XM1 out inp VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XR1 out VSS VSS rppd w=0.5u l=10u b=0
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
XM1 out inn VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
XM1 out inp VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends

.subckt ota_bias ibias vcm vcasn vcasp VDD VSS
XM1 ibias ibias VSS VSS sg13_hv_nmos w=2u l=2u ng=1
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
