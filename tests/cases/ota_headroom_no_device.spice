* ideal stand-ins for the OTA headroom bench with no MOS in ota_gain, so the post script must fail
* ota_loop, ota_damping and ota_bias hold one kit MOS each, as in ota_headroom_devices.spice.
.subckt ota_loop inp inn out vtail vcasn vcasp VDD VSS
XM1 out inp VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends

.subckt ota_gain inp inn out vtail vcasn vcasp VDD VSS
Gout VSS out inp inn 1u
.ends

.subckt ota_damping inp inn out vtail vcasn vcasp VDD VSS
XM1 out inp VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends

.subckt ota_bias ibias vcm vcasn vcasp VDD VSS
XM1 ibias ibias VSS VSS sg13_hv_nmos w=2u l=2u ng=1
Vcasn vcasn VSS 1.2
Vcasp VDD vcasp 1.2
.ends
