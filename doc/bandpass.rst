Bandpass filter
===============

The filter is the two-integrator loop of the plan, built from the OTA cells and two MIM arrays. Its record is ``design/bandpass.toml``, and ``python -m yanora.netlist`` writes ``cells/bandpass.spice`` from it and from ``yanora/templates/bandpass.spice``. The OTA cells come from their own files in ``cells/``. Every row of ``signoff/bandpass.toml`` is held to this schematic at the three corners and under mismatch. The layout is not drawn yet, so every row stays pending on its layout.

Unless a figure names another run, it comes from ``signoff run signoff/bandpass.toml`` at commit 6c80182 on 2 cores (23.6 minutes of wall time, ``taskset -c 6,7``).

Design
------

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 12 38

   * - Instance
     - Cell
     - Inputs (+, −)
     - Output
     - Role
   * - Xgm4
     - ota_gain
     - IN, VCM
     - OUT
     - sets the peak gain with gm4/C7
   * - Xgm5
     - ota_damping
     - VCM, OUT
     - OUT
     - damping, sets the bandwidth with gm5/C7
   * - Xgm2
     - ota_loop
     - OUT, VCM
     - vm
     - first integrator
   * - Xgm3
     - ota_loop
     - VCM, vm
     - OUT
     - second integrator, closes the loop
   * - Xc7
     - bandpass_c7
     - OUT
     - VSS
     - output integrating capacitor, 2.49 pF, with the 0.1 pF nominal load 2.59 pF
   * - Xc6
     - bandpass_c6
     - vm
     - VSS
     - inner integrating capacitor, 2.49 pF
   * - Xbias
     - ota_bias
     - IBIAS, VCM
     - vcasn, vcasp
     - tail and cascode biases of all four OTAs

The OUT node is vo. At f0 and 100 mVrms on OUT, vo swings 141 mV peak, vm 1.018 times as much (144 mV peak, because vm/vo is the square root of C7/C6 with the two loop OTAs alike) and IN 141 mV peak at the 0 dB gain. Every OTA therefore sees about 141 mV peak across its inputs, as the OTA budgets assume. These ratios come from the phasors of the ``ac`` bench's peak search at tt (``benches/peak.ngs`` through ``yanora.sim.run``).

Records
~~~~~~~

- gm2 and gm3 are two instances of ota_loop, gm4 is ota_gain and gm5 is ota_damping, whose tail is sized below gm4's by the loading (design note "OTA cells").
- C6 and C7 are cap_array_strip records of their own, each with both sides of its array on one node and a ring of dummy strips around its units. One array with A on vo and B on vm would couple vo to vm through its A-to-B capacitance (7.7 fF to 24.6 fF in the primitives' extractions). A coupling Cc feeds vm back to vo in phase with vo and acts as a negative conductance of about Cc·ω0, so Q rises by about Cc·Q/C7, 9.5% for 24.6 fF. Two arrays have no such path, and their unit counts can be cut apart.
- Each array holds 16 units a side of 7.15 µm (32 units, 2.490 pF at the kit's 1.5 fF/µm² and 0.04 fF/µm of edge). A quarter cut of C6 leaves 12 units a side, a valid record, which the c6_quarter_cut fault uses. C6 and C7 take the same unit, so that their ratio does not move with the unit's edge. The dummy strips take each array from 4,698 µm² with a ring of dummy units to 3,698 µm² (``python -m yanora.layout.area design/bandpass.toml`` with ``--dummy unit`` and ``--dummy strip``, commit 8ef2b59), and the schematic does not change, as LVS drops the dummies of either ring.
- The 0.1 pF nominal OUT load is counted in C7, so C7/C6 is 1.040 and Q sits 2% above the value for equal capacitors.

f0 centring
~~~~~~~~~~~

With the nominal 0.1 pF on OUT the untrimmed f0 reads 0.8358 MHz at slow, 0.9924 MHz at tt and 1.1879 MHz at fast, a spread of 1.421 end to end against the 1.5 that the f0 row allows. The tt f0 that centres this spread in the row is 0.9759 MHz. The schematic sits 1.7% above it, so that the wiring that extraction adds to vo and vm (about 40 fF a node for each 1%) brings it back towards the centre. The primitives' extractions show 50 fF from each plate of cap_array_large to its bottom plate and 15 fF to 78 fF of wiring in a mirror or pair, so 1.7% is an estimate only. The layout step measures the extracted f0 and moves the unit size where it must (7.15 µm to 7.05 µm raises f0 by 2.8%).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 26 50

   * - Pin
     - Direction
     - Nominal
     - Notes
   * - IN
     - input
     - VCM ± 141 mV peak
     - Single-ended, referred to VCM. Drives the gate of gm4 only.
   * - OUT
     - output
     - VCM
     - The vo node, unbuffered. No resistive load. 0 pF to 0.2 pF of load capacitance (0.1 pF nominal). The load adds to C7.
   * - VCM
     - input
     - VDD/2
     - Reference of every OTA. Draws gate current only. At most 66 µVrms of ripple at f0 and at most 11.6 kΩ of source resistance (both below).
   * - IBIAS
     - input
     - 1.5 µA into the pin
     - Flows into an NMOS diode. Tuned from 0.25 to 4 times nominal. The ratio that gives 1.0 MHz moves with temperature and supply as well as process, so IBIAS must be trimmed at, or track, the operating conditions. The benches feed it from an ideal current source hung from VDD, so the supply rows count it.
   * - VDD
     - supply
     - 3.3 V
     - 3.0 V to 3.6 V.
   * - VSS
     - ground
     - 0 V
     - Also the substrate and the bottom plate of C6 and C7.

OUT load
~~~~~~~~

The f0 row fails at fast with no OUT load (1.2140 MHz) and holds at 0.1 pF and 0.2 pF. The load does not follow the cmim corner, so the row at both ends of the load range pairs fast with no load and slow with 0.2 pF, which leaves about ±0.2% for the centring. The ac bench runs at the nominal 0.1 pF only, the stretch row f0_load prints the untrimmed f0 at the ends of the load range with no limit, and the project row tuning_load holds the trim there.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - OUT load
     - f0 slow
     - f0 tt
     - f0 fast
     - trim slow
     - trim tt
     - trim fast
   * - 0 pF
     - 0.8509 MHz
     - 1.0121 MHz
     - 1.2140 MHz
     - 2.07×
     - 0.95×
     - 0.46×
   * - 0.1 pF
     - 0.8358 MHz
     - 0.9924 MHz
     - 1.1879 MHz
     - 2.28×
     - 1.03×
     - 0.50×
   * - 0.2 pF
     - 0.8214 MHz
     - 0.9738 MHz
     - 1.1634 MHz
     - 2.52×
     - 1.12×
     - 0.54×

Every trim reaches 1.0 MHz within 0.03%. A 0.5 pF load would move f0 by about 11% and eat half of the slow corner's reach.

Ripple on VCM
~~~~~~~~~~~~~

All four OTAs take VCM as their reference, and C6 and C7 return to VSS, so ripple on VCM reaches OUT amplified. The ``vcm`` bench moves the VCM source with IN referred to it, as every bench does, so the ripple is common to IN and VCM.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, at f0
     - slow
     - tt
     - fast
   * - Gain from VCM to OUT
     - 15.05
     - 14.97
     - 14.82
   * - Gain from the VCM pin alone (IN held)
     - 14.27
     - 14.19
     - 14.05
   * - Largest ripple for OUT within 1% of 100 mVrms
     - 66.5 µVrms
     - 66.8 µVrms
     - 67.5 µVrms
   * - Largest VCM source resistance for OUT within 1%
     - 16.4 kΩ
     - 13.8 kΩ
     - 11.6 kΩ

With ideal parts the common gain is ``|1 + gm3/gm5 − jQ|``, about 14.9. The source resistance is found from two ``.ac`` runs at f0 (the pin's current with IN driven, and the pin's admittance and gain to OUT), solved exactly because the circuit is linear, and checked with the resistor in place (the check reads 1.000% at each corner).

The study deck ``benches/study/vcm_return.sp`` returns C6 and C7 to VCM instead. The common gain then falls to 1.12 at tt (1.11 at slow, 1.14 at fast), the VCM pin carries 2.2 µArms of capacitor current at the 100 mVrms point instead of 5 nArms, and the largest source resistance falls to 1.23 kΩ (1.04 kΩ at fast). The residual gain above 1 comes mostly from the OUT load, which still returns to ground. We keep C6 and C7 on VSS, because a VCM that must carry the capacitors' current needs a buffer of its own, and a source under 11.6 kΩ with less than 66 µVrms at 1 MHz is easy to give from a decoupled divider. These figures come from a run of the study deck at each corner through ``yanora.sim.run`` at commit 6c80182.

Rows
----

Each row is the worst of its schematic figure over the corners and samples that it runs at. The f0 row is also taken over the OUT load range of the port table, from the stretch row f0_load. The margin is to the nearer limit of the specification, or of the project row.

.. list-table::
   :header-rows: 1
   :widths: 18 24 18 20 20

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
   * - f0
     - 0.8 MHz to 1.2 MHz
     - **1.2140 MHz**
     - fast, 0 pF on OUT
     - **missed**, 1.2% over
   * - f0_mc
     - 0.8 MHz to 1.2 MHz, 30 samples
     - 0.9641 MHz
     - tt sample 26
     - 20.5%
   * - tuning
     - 0.995 MHz to 1.005 MHz
     - 0.99987 MHz
     - fast
     - 0.49%
   * - tuning_mc
     - as tuning, 20 samples
     - 1.00028 MHz
     - tt sample 5
     - 0.47%
   * - q
     - 8.5 to 11.5
     - 10.20
     - slow
     - 11.3%
   * - q_mc
     - 8.5 to 11.5, 30 samples
     - 10.77
     - tt sample 7
     - 6.4%
   * - q_trimmed
     - 8.5 to 11.5
     - 10.51
     - fast
     - 8.6%
   * - gain
     - −1 dB to +1 dB
     - −0.083 dB
     - fast
     - 0.92 dB
   * - gain_mc
     - −1 dB to +1 dB, 30 samples
     - −0.41 dB
     - tt sample 14
     - 0.59 dB
   * - gain_trimmed
     - −1 dB to +1 dB
     - −0.36 dB
     - slow
     - 0.64 dB
   * - thd
     - at most 1%
     - 0.749%
     - fast, trimmed to 0.50×
     - 0.25 points
   * - thd_mc
     - at most 1%, 20 samples
     - 0.476%
     - tt sample 5
     - 0.52 points
   * - thd_mc_fast
     - at most 1%, 20 samples at fast
     - **1.501%**
     - fast sample 7, trimmed to 0.42×
     - **missed**, 6 of 20 samples over 1%
   * - supply
     - at most 200 µA at 3.3 V
     - 30.7 µA
     - fast
     - 169 µA
   * - supply_trimmed
     - at most 200 µA at 3.3 V
     - 65.7 µA
     - slow, trimmed to 2.19×
     - 134 µA
   * - tuning_load (project)
     - as tuning, at 0 pF and 0.2 pF
     - 1.00031 MHz
     - tt, 0 pF
     - 0.47%
   * - headroom (project)
     - at least 100 mV at the trimmed bias
     - 118.9 mV
     - fast, in xgm3's load mirror
     - 18.9 mV
   * - tune_repeat (project)
     - within ±1 kHz, 20 samples
     - 0 Hz
     - every sample
     - 1 kHz

The stretch rows print f0_sigma at 1.53% (60 samples at tt, against 1%), the integrated output noise from 0.5 MHz to 2 MHz at 506 µV to 539 µV (tt 527 µV), and the trim ratio (2.28× at slow, 1.03× at tt, 0.50× at fast). The area row waits for the layout.

The project's rows are stretch rows with a goal on each schematic figure, because a row without a layout fails and the locked pending list holds no row for them. The goals gate CI now. The locked row thd_mc_fast misses on the schematic, and its miss stands in the pending list as bandpass:spec:thd_mc_fast/schematic. The f0 row's miss with no OUT load stands under bandpass:spec:f0.

THD at the fast corner
~~~~~~~~~~~~~~~~~~~~~~

The fast corner trims to 0.50× IBIAS, where each OTA's linear range (about I·R) is smallest, and its THD of 0.749% binds the thd row. The thd bench's first run at that bias puts OUT at 125.5 mV peak, 11% low, because the filter's gain compresses, and two rescaled runs bring it to 140.9 mV.

Under mismatch the fast corner misses. A sample whose loop OTAs give a higher Gm sits higher in f0 and trims deeper, and THD rises about as the cube of the falling bias: 0.52% to 0.75% for samples trimmed to 0.49× to 0.50×, 1.05% to 1.10% at 0.45× to 0.47×, and 1.50% at 0.42×. The offset of the loop OTAs' load mirrors adds second harmonic on top. Three attempts were run at the fast corner with the thd bench through ``yanora.sim.run``, once without mismatch and with the kit's mismatch libraries at seeds 1 to 5, the second and third on copies of the records outside the project:

1. The load cascode change (see the design note "OTA cells"), which raised the mirror devices' margin at the fast trim from 78.0 mV (``signoff run`` at commit 5ef4ee3) to 118.9 mV, left the THD without mismatch at 0.749% (0.747% before), and five samples read 0.69% to 1.24%.
2. C6 up and C7 down by 1.1 with gm4 and gm5 at a tenth of an eleventh of the loop Gm (dividers of 11 units), which lowers vm to 0.91 of vo and keeps f0, Q and gain. THD without mismatch fell only to 0.729%, and one of six samples read 1.03%. The loop OTA that takes vm is not the main source.
3. C6 and C7 up by 1.1 (units of 7.5 µm) with the nominal IBIAS up by 1.37 (2.05 µA). f0 stays within 2.4% of its place, and the OTAs carry more current at the fast trim for the same Gm/C. THD without mismatch fell to 0.455%, and six samples read 0.42% to 0.69%.

The third attempt shows the lever, but it moves the bias at which every OTA budget of ``signoff/ota.toml`` is stated (the Gm window, the output conductance at 4×, the supply at nominal bias), and the area. It is left to the sizing search, whose pending row names it. The locked thd_mc row runs at tt only and passes at 0.48%.

Mismatch
~~~~~~~~

σ(f0)/f0 reads 1.53% over 60 samples at tt, against the stretch row's 1%. f0 follows the square root of gm2·gm3, and the capacitors match to about 0.03% (1% over the square root of the unit area, over 32 units). A draw of two loop OTAs on one bias cell, ``python -m yanora.study.loop_mismatch --samples 60`` at commit 6c80182, gives the contributions.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure, 60 samples at tt
     - Value
   * - σ(Gm)/Gm of the first and the second loop OTA
     - 1.53%, 1.83%
   * - Correlation of the two
     - 0.12
   * - Part that both share through the bias cell (square root of their covariance)
     - 0.57%
   * - σ of the square root of their product
     - 1.26%

So most of the loop OTA's mismatch is its own (the load mirror's copy error and the split tail's two halves), and the shared bias adds 0.57%. The 1.26% of the loop alone and the 1.53% of the filter are apart by about the statistical error of 60 samples (9%) and the small OTAs' share. The tune search takes out the shared part without moving the OTAs' currents, but not the own parts, and those are what send some fast samples to a deep trim.

Faults
------

Both schematic faults are patches of the records, so the layout will change alike, and ``signoff run`` catches both on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 32 14 36

   * - Fault
     - Patch
     - Must fail
     - Figures under the fault
   * - gm5_tail_halved
     - halves the tail finger width of ota_damping in the OTA records
     - spec:q
     - Q 11.98 to 12.65 (12.65 at slow), over 11.5 at every corner and over 11.85 at every corner
   * - c6_quarter_cut
     - cuts C6 from 16 to 12 units a side
     - spec:f0
     - f0 0.964 MHz at slow to 1.370 MHz at fast, over 1.2 MHz at fast
   * - output_short
     - metal between OUT and vm
     - lvs
     - waits for the filter layout
   * - guard_ring_removed
     - one OTA's ring in the layout code
     - own structure check
     - waits for the filter layout

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Prints
     - Held against
   * - ac
     - f0_hz, q, gain_db at nominal bias, from ``benches/peak.ngs``
     - an ideal biquad with f0 between grid points, two peaks and an open output
   * - tune
     - f0_trim_hz, q_trim, gain_trim_db, idd_trim_ua, ibias_ratio, f0_untrimmed_hz, f0_repeat_hz and headroom_mv (post script ``yanora.sim.headroom --single``), from ``benches/trim.ngs``
     - ideal biquads whose Gm follow a power of IBIAS, reached from below, from above, just inside each edge and out of reach at each edge
   * - thd
     - thd_pct, the larger of thd_nominal_pct and thd_trim_pct, with vout_nominal_mv, vout_trim_mv and ibias_ratio_trim
     - a waveform with 1% HD2 and 1% HD3 (1.41%), a pure sine (under 0.01%), a compressive stand-in, both orders of the larger THD, and OUT just inside and outside 3% of 141.4 mV
   * - op
     - idd_ua, vo_offset_mv, vm_offset_mv
     - a known resistor from VDD at two values
   * - noise
     - vout_uvrms from 0.5 MHz to 2 MHz
     - a resistor's 4kTR by hand
   * - vcm
     - vcm_gain, vcm_gain_db, vcm_gain_max, vcm_ripple_max_mvrms, vcm_pin_gain, vcm_pin_current_uarms, vcm_rs_max_kohm
     - the stand-in biquad's ripple gain and a known pin current by hand

The trim search halves a bracket of ln(IBIAS) ten times from 0.25× to 4×. A step needs only the side of 1.0 MHz on which f0 lies, so it compares ``|v(out)|`` at 1.0 MHz times and over 1.01, which a bandpass response ranks the same way as f0 itself (the tune tests hold this on the stand-in's transfer by hand). Each op before an ac sweep costs more than a hundred points of the filter, so this took the tune bench from about 35 s to about 21 s of one core and the thd bench from about 60 s to about 50 s, with the same trimmed ratios at the three corners.

The thd bench starts each run from ``.ic`` at the linear steady state, settles 20 periods at a step of at most 1/(100·f0), and analyses the 21st with its own sums over nine harmonics. Against a 60-period run from rest at 1/(200·f0) (``benches/study/thd_long.sp``, held in ``tests/test_bandpass_thd.py``) it reads 0.48% low at tt and nominal bias (0.3285% against 0.3301%) and 0.32% high at the fast trimmed bias (0.7472% against 0.7448%), both within the 2% allowed. With 10 periods of settling it read 7.8% high at tt.

Second simulations
------------------

``tests/test_bandpass_second_simulation.py`` holds the ``ac`` bench at tt against the OTA benches and the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ac bench
     - Second
     - Difference
   * - f0 against Gm/√(C6·C7) from ``ota_ac`` and the arrays
     - 0.9924 MHz
     - 0.9963 MHz
     - +0.39%
   * - Q against ω0·C7/(gm5 + g) times τQ from ``ota_ac``
     - 10.16
     - 10.20
     - +0.40%
   * - yanora.model's loaded form for this C6 and C7, f0
     - 0.9924 MHz
     - 0.9922 MHz
     - −0.02%
   * - the same, Q
     - 10.16
     - 10.22
     - +0.59%
   * - the same, gain
     - +0.001 dB
     - +0.011 dB
     - +0.010 dB

g is the output conductance of gm3, gm4 and gm5 at vo with gm2's at vm referred to vo by C7/C6. The figures are from a run of the test at commit 6c80182, and CI reruns it. The f0 and Q checks would catch a factor of 2 in a Gm or a capacitor, but not a reversed loop lag or a doubled output conductance, whose shares of Q at Q = 10 (1.4% and 1.7%) lie inside the 5% window. The τQ proof at Q ≈ 30 is what tells the lag's sense apart (pending yanora:proof:tau_q).

CI time
-------

On 2 cores the bandpass configuration took 23.6 minutes. The thd bench is the largest part: 43 runs (three corners and two rows of 20 samples) of about 50 s of one core each, most of it in the two trim searches and the rescaled transients. The tune bench takes 32 runs of about 21 s. One short thd transient takes 3.5 s to 8 s of one core on the schematic, and the 60-period long run 31 s to 44 s.

The cost on an RC extraction is not measured yet, because the filter has no layout. The schematic holds 184 kit devices, and the RC extraction splits every wire into pieces with their own nodes, so we expect a thd run to take two to four times as long there, 100 s to 200 s of one core. 43 such runs would take 36 to 72 minutes of 2 cores, beyond CI's 60 minutes with the other configurations. The plan that keeps thd_mc inside the budget is to measure one thd run on the extraction first and, if it takes more than about 100 s, to shorten the run itself rather than drop samples. The trimmed pass can start its first transient from the input that the compression of the nominal pass predicts, which saves one or two of the three rescaled runs at the fast corner, and the transients can start from the operating point that the trim search has already solved.
