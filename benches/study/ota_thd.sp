Yanora OTA THD study: harmonics of the output current of each OTA cell at one amplitude and bias
* The study gives ibias_nominal, ibias_ratio and amplitude (the differential peak, in V) after the title.

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* BIAS
Ibias vdd ibias {ibias_nominal*ibias_ratio}
Xbias ibias cm vcasn vcasp vdd 0 ota_bias
* The operating point starts from these bias levels. Without them, gmin and source stepping failed
* at the fast corner at 4 times IBIAS, and every node of the bias cell read nan.
.nodeset v(ibias)=0.8 v(vcasn)={vdd/2+0.5} v(vcasp)={vdd-1.5}

* SIGNAL
* Half the amplitude on each input in opposite senses, outputs held at VCM
Vinp inp cm dc 0 sin(0 {amplitude/2} 1meg)
Vinn cm inn dc 0 sin(0 {amplitude/2} 1meg)
Vout_loop out_loop cm 0
Vout_gain out_gain cm 0
Vout_damping out_damping cm 0
Xloop inp inn out_loop ibias vcasn vcasp vdd 0 ota_loop
Xgain inp inn out_gain ibias vcasn vcasp vdd 0 ota_gain
Xdamping inp inn out_damping ibias vcasn vcasp vdd 0 ota_damping

* fourier takes the last period, 3 us to 4 us, on its default grid of 200 points. On the loop OTA at
* tt, against 1000 points with 0.5 ns steps and reltol 1e-5, this moved HD2, HD3 and the THD by under
* 0.1% of their own size at 10 mV and 141 mV. Harmonics under about 1e-8 of the fundamental are
* numerical noise of the transient.
.control
set nfreqs=10
tran 2.5n 4u 0 2.5n
fourier 1meg i(Vout_loop) i(Vout_gain) i(Vout_damping)
.endc
.end
