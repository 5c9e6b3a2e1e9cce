Yanora OTA role study check: RC corner of the loop OTA's inp through a series resistor
* The test gives the corner lines, ibias_nominal and ibias_ratio after the title. 1 V ac drives inp
* through r_series with inn and out at VCM, and f_corner_hz is where vm(inp) falls to 1/sqrt(2), so
* the input capacitance is 1/(2 pi r_series f_corner_hz) while the input conductance is small
* against 1/r_series.

.param r_series=13.3meg
.csparam r_series={r_series}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* INPUT
Vsource source cm dc 0 ac 1
Rseries source inp {r_series}
Vout out cm 0
Xloop inp cm out ibias vcasn vcasp vdd 0 ota_loop

.control
ac dec 500 100k 10meg
meas ac f_corner_hz when vm(inp)=0.70710678
print r_series
.endc
.end
