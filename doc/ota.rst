OTA cells
=========

The filter uses four transconductors and one bias cell. ``ota_loop`` is gm2 and gm3, ``ota_gain`` is gm4, ``ota_damping`` is gm5, and ``ota_bias`` turns IBIAS into the tail and cascode bias voltages of all four. Each cell is a SPICE template in ``yanora/templates/`` whose sizes come from ``design/ota.toml``, and every part of it is the subcircuit of a primitive record, so the layout of a later step can draw the same circuit from the same records. ``cells/ota_*.spice`` are written by ``python -m yanora.netlist`` and must not be edited.

Design
------

Figures in this section and under Weaknesses that no signoff row holds (other biases, other corners) come from ``signoff sim signoff/ota.toml ota_ac ota_headroom --corner CORNER --schematic --at ibias_ratio=0.5,1,2,2.5,3,3.6,4 --samples 0 -j 2`` at commit 6c80182, one run a corner with a log folder of its own. The others are from the signoff run named under Budgets, except where a run of its own is named.

Loop OTA
~~~~~~~~

The loop OTA is an ``sg13_hv_nmos`` pair with split sources and one ``rppd`` degeneration resistor between them. A tail half sits under each source, so the resistor carries only the signal current and costs no headroom when IBIAS is raised for tuning. NMOS cascodes sit above the pair, and a wide-swing cascoded PMOS mirror is the load. The output is the drain of side b's cascode.

- The degeneration puts the pair at gm·R of 1.50 (1.84 with the body transconductance, because the sources sit about 0.76 V above the substrate). See the trade-off below. Less degeneration gives more tuning reach and a wider Gm spread over the corners, and more gives the reverse. The chosen point meets both budgets with about 0.4% and 1% to spare.
- The NMOS cascodes set the output conductance. Without them a drain step on one side moves the current of the other side through the resistor.
- The pair and the cascode nodes lag. The tails are wide (59.6 µm a side), and the capacitance that they put on the sources leads, which pulls the excess phase back into the ±0.15° window over each corner's trim range. No capacitor is added.
- The load mirror is small (1 µm by 0.5 µm a device), because the lag at its node grows with its gate area. This sets the loop OTA's offset (see the weaknesses below).
- The load's cascode is short and wide (7.5 µm by 0.5 µm a device). Its Vsg from vcasp is then low, so the mirror devices keep more Vsd at the half bias that the fast corner trims to. That is where the filter's ``tune`` bench finds its least Vds − Vdsat, in the mirror of gm3's load. The cascode's own margin at slow and 4× pays for it, and it is the least device of the headroom row there (104.7 mV).

Gain and damping OTAs
~~~~~~~~~~~~~~~~~~~~~

gm4 and gm5 are a tenth of the loop Gm. They use the loop OTA's pair, resistor, tails and cascodes, so that Gm follows the loop OTA over corners and bias, and divide the output current by ten. Each cascode drain goes into the diode of a cascoded PMOS mirror of ten units, whose output is one unit (``divide = 10`` in the record). Side a's tenth goes to the output. Side b's tenth goes through the NMOS sink, a 1:1 mirror, and is taken from the output.

- The divider units (1 µm by 4 µm) run at about the current density of the loop OTA's load devices (80% of it), because both take their cascode gate from one vcasp. The diode and the output of each divider then see the same Vds, and the ratio holds over bias. Their cascode units (1.4 µm by 0.8 µm) are widened with the loop load's cascode, for the same margin of the mirror units at half bias.
- The units are large enough that the ratio of gm4 to gm5 matches to 2% sigma over 30 samples. Larger units lag more, and the small OTAs lag 4.8° to 6.2° at nominal bias.
- The sink (1 µm by 6 µm) sets most of the output conductance of the small OTAs. A longer sink lowers it and adds lag at the sink's diode.
- ``ota_gain`` and ``ota_damping`` differ in the tail finger width alone (7.45 µm against 7.38 µm). gm5 is sized so that gm5 plus the output conductance at vo and vm, less ω0·C·sin θp, equals gm4. In the role study below, at tt, nominal bias and 1 MHz, the four output conductances add to 28.9 nS, and the loop's lag (2 × 0.042°) gives ω0·C·sin θp = 23.5 nS with ω0·C equal to the loop Gm, so the balance asks for gm5 0.34% below gm4. gm5 is sized 0.3% below it, and the signoff run reads 0.22% at tt.

Bias cell
~~~~~~~~~

IBIAS flows into two NMOS diodes in parallel (the reference and the copy), each a quarter of a tail side, and their gate line is the tail gate of every OTA. Each tail side therefore carries twice IBIAS, 3.0 µA at the nominal 1.5 µA.

- vcasp comes from two long PMOS diodes in parallel (0.6 µm by 9.12 µm each) that the copy pulls on. It splits the load mirror's Vsg between the mirror and its cascode, and it follows the current, so the PMOS side keeps its margin from 1× to 4×.
- The split is set by the load's cascode and not by the diode. The diode's Vsg in strong inversion grows as the square root of the current, so a diode change that lifts the mirror at half bias costs the cascode at 4× three to four times as much.
- vcasn must follow VCM, because the pair's sources do. A quarter-size replica of the pair sits at VCM on a quarter-size replica of a tail pair, so its source node follows the pair's sources over corners and bias. The feed mirror pushes the reference's current through two long level diodes from vcasn down to that node, which holds vcasn a level step above the pair's sources. At tt and nominal bias vcasn is 1.975 V and vcasp 2.027 V (2.125 V and 2.402 V at fast, 1.836 V and 1.656 V at slow), from an operating point of ``tests/cases/ota_op.sp`` at each corner with IBIAS at 1.5 µA, through ``yanora.sim.run`` at commit 6c80182.
- The benches start the operating point from ``.nodeset`` values of ibias, vcasn and vcasp. Without them, gmin and source stepping failed at the fast corner at 4× IBIAS and every node of the bias cell read nan.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Cell
     - Pins, in order
     - Notes
   * - ota_loop
     - inp inn out vtail vcasn vcasp VDD VSS
     - A positive inp − inn sources current out of out. vtail goes to ota_bias's ibias, and vcasn and vcasp to ota_bias's.
   * - ota_gain, ota_damping
     - inp inn out vtail vcasn vcasp VDD VSS
     - The same pins and sense as ota_loop, at a tenth of its Gm.
   * - ota_bias
     - ibias vcm vcasn vcasp VDD VSS
     - IBIAS flows into ibias (nominal 1.5 µA, tuned from 0.25× to 4×). vcm is the filter's VCM and draws only gate current.
   * - ota_damping_tail_halved
     - as ota_damping
     - A study copy of ota_damping with half the tail finger width, for the printed ratio of the gm5_tail_halved fault. It is no part of the filter.

Device sizes
------------

w and l are one finger's width and the length in µm. Every island ends on its own source, and every matched row has a dummy island at each end.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 10 10 24

   * - Cell
     - Part
     - Primitive
     - w
     - l
     - Fingers and islands
   * - ota_loop
     - pair
     - pair_interdigitated
     - 3.35
     - 1.15
     - 2 fingers, 1 island a side
   * - ota_loop
     - degeneration
     - rppd_segment
     - 0.5
     - 10.575
     - 12 stripes in series, 66.1 kΩ at tt and 27 °C
   * - ota_loop
     - tail
     - pair_interdigitated
     - 7.45
     - 1.6
     - 8 fingers, 1 island a side
   * - ota_loop
     - cascode
     - pair_interdigitated
     - 1.25
     - 0.5
     - 2 fingers, 1 island a side
   * - ota_loop
     - load
     - mirror_cascoded
     - 0.5 (cascode 3.75)
     - 0.5 (cascode 0.5)
     - 2 fingers, 1:1
   * - ota_gain, ota_damping
     - pair, degeneration, cascode
     - as ota_loop
     -
     -
     -
   * - ota_gain, ota_damping
     - tail
     - pair_interdigitated
     - 7.45 and 7.38
     - 1.6
     - 8 fingers, 1 island a side
   * - ota_gain, ota_damping
     - load (twice)
     - mirror_cascoded
     - 0.5 (cascode 0.7)
     - 4.0 (cascode 0.8)
     - 2 fingers, 10 input islands, 1 output island
   * - ota_gain, ota_damping
     - sink
     - mirror_simple (NMOS)
     - 0.5
     - 6.0
     - 2 fingers, 1:1
   * - ota_bias
     - reference, copy
     - mirror_simple (NMOS)
     - 7.45
     - 1.6
     - 2 fingers, 1:1
   * - ota_bias
     - feed
     - mirror_simple_pmos
     - 1.0
     - 2.0
     - 2 fingers, 1:1
   * - ota_bias
     - replica
     - pair_interdigitated
     - 0.84
     - 1.15
     - 2 fingers, both sides at VCM
   * - ota_bias
     - replica_tail
     - pair_interdigitated
     - 7.45
     - 1.6
     - 2 fingers, both sides on the replica's sources
   * - ota_bias
     - level
     - pair_interdigitated
     - 0.325
     - 7.6
     - 2 fingers, both sides as diodes
   * - ota_bias
     - diode
     - mirror_simple_pmos
     - 0.3
     - 9.12
     - 2 fingers, both devices as diodes

The degeneration resistance is the rppd model's DC value of the twelve stripes with their heads.

Budgets
-------

``signoff/ota.toml`` holds one row for each budget of the plan, at the corners and biases where the budget is stated. The figures below are the worst of each row from ``signoff run signoff/ota.toml -v -j 2`` on the schematics, at commit 6c80182 (89 s of wall time on 2 cores). The margin is the distance of the worst figure from the nearer limit. Every binding row is met on the schematic, and the stretch row offset_loop misses. Each binding row stays pending as ``ota:spec:ROW`` until the OTA layouts are drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 30 16 12 14 12

   * - Row
     - Budget
     - Limit
     - Worst
     - Where
     - Margin
   * - gm_loop
     - Gm of the loop OTA at 1 MHz, nominal bias
     - ≥ 14.63 and ≤ 17.26
     - 14.68 uS
     - slow 1×
     - 0.0521 uS
   * - theta_loop
     - Excess phase of the loop OTA at 1 MHz, nominal bias
     - ≥ -0.15 and ≤ 0.15
     - 0.07139 deg
     - slow 1×
     - 0.0786 deg
   * - theta_loop_slow
     - Excess phase of the loop OTA at 1 MHz over the bias that the slow corner trims to
     - ≥ -0.15 and ≤ 0.15
     - -0.1094 deg
     - slow 4×
     - 0.0406 deg
   * - theta_loop_fast
     - Excess phase of the loop OTA at 1 MHz over the bias that the fast corner trims to
     - ≥ -0.15 and ≤ 0.15
     - 0.1256 deg
     - fast 0.5×
     - 0.0244 deg
   * - theta_gain
     - Excess phase of the gain OTA at 1 MHz, nominal bias
     - ≥ -8 and ≤ 8
     - 6.200 deg
     - slow 1×
     - 1.80 deg
   * - theta_damping
     - Excess phase of the damping OTA at 1 MHz, nominal bias
     - ≥ -8 and ≤ 8
     - 6.234 deg
     - slow 1×
     - 1.77 deg
   * - gout_loop
     - Output conductance of the loop OTA, inputs at VCM
     - ≤ 15
     - 12.92 nS
     - slow 2.5×
     - 2.08 nS
   * - gout_loop_top
     - Output conductance of the loop OTA at the top of the trim range, inputs at VCM
     - ≤ 20
     - 19.03 nS
     - slow 4×
     - 0.974 nS
   * - gout_gain
     - Output conductance of the gain OTA, inputs at VCM
     - ≤ 15
     - 13.18 nS
     - fast 2.5×
     - 1.82 nS
   * - gout_gain_top
     - Output conductance of the gain OTA at the top of the trim range, inputs at VCM
     - ≤ 20
     - 17.87 nS
     - fast 4×
     - 2.13 nS
   * - gout_damping
     - Output conductance of the damping OTA, inputs at VCM
     - ≤ 15
     - 13.10 nS
     - fast 2.5×
     - 1.90 nS
   * - gout_damping_top
     - Output conductance of the damping OTA at the top of the trim range, inputs at VCM
     - ≤ 20
     - 17.76 nS
     - fast 4×
     - 2.24 nS
   * - track_loop
     - Gm of the loop OTA over Gm of the damping OTA
     - ≥ 9.53 and ≤ 10.53
     - 10.16
     - slow 0.5×
     - 0.367
   * - track_gain
     - Gm of the gain OTA over Gm of the damping OTA
     - ≥ 0.982 and ≤ 1.022
     - 1.004
     - slow 0.5×
     - 0.0185
   * - match_gain
     - Mismatch of the gain OTA's Gm over the damping OTA's, sigma over mean
     - ≤ 0.025
     - 0.01977
     - tt 1×, 30 samples
     - 0.00523
   * - match_loop
     - Mismatch of the loop OTA's Gm over the damping OTA's, sigma over mean
     - ≤ 0.03
     - 0.01937
     - tt 1×, 30 samples
     - 0.0106
   * - reach_up
     - Gm of the loop OTA at 4 times nominal IBIAS over Gm at nominal
     - ≥ 1.25
     - 1.285
     - tt
     - 0.0346
   * - reach_up_slow
     - Gm of the loop OTA at 4 times nominal IBIAS over Gm at nominal, at the corner that trims up
     - ≥ 1.3
     - 1.314
     - slow
     - 0.0137
   * - reach_down
     - Gm of the loop OTA at a quarter of nominal IBIAS over Gm at nominal
     - ≤ 0.8
     - 0.6620
     - fast
     - 0.138
   * - reach_up_fast
     - Gm of the loop OTA at 4 times nominal IBIAS over Gm at nominal, at the corner that trims down
     - no limit
     - 1.256
     - fast
     -
   * - reach_down_slow
     - Gm of the loop OTA at a quarter of nominal IBIAS over Gm at nominal, at the corner that trims up
     - no limit
     - 0.5980
     - slow
     -
   * - hd3_loop
     - HD3 of the loop OTA's output current at 141 mV peak input
     - ≤ 1.5
     - 1.038 %
     - fast 0.5×
     - 0.462 %
   * - hd3_gain
     - HD3 of the gain OTA's output current at 141 mV peak input
     - ≤ 5
     - 1.371 %
     - fast 0.5×
     - 3.63 %
   * - hd3_damping
     - HD3 of the damping OTA's output current at 141 mV peak input
     - ≤ 5
     - 1.401 %
     - fast 0.5×
     - 3.60 %
   * - headroom
     - Least Vds - Vdsat over every device of the OTA cells and the bias cell
     - ≥ 100
     - 104.7 mV
     - slow 4×
     - 4.67 mV
   * - supply
     - Supply current of the filter's OTAs and bias cell with IBIAS, at 3.3 V and nominal bias
     - ≤ 50
     - 30.67 uA
     - fast 1×, 3.3 V
     - 19.3 uA
   * - supply_loop
     - Supply current of one loop OTA at 3.3 V and nominal bias
     - ≤ 9
     - 6.163 uA
     - fast 1×, 3.3 V
     - 2.84 uA
   * - supply_gain
     - Supply current of the gain OTA at 3.3 V and nominal bias
     - ≤ 9
     - 6.773 uA
     - fast 1×, 3.3 V
     - 2.23 uA
   * - supply_damping
     - Supply current of the damping OTA at 3.3 V and nominal bias
     - ≤ 9
     - 6.710 uA
     - fast 1×, 3.3 V
     - 2.29 uA
   * - supply_bias
     - Supply current of the bias cell with IBIAS at 3.3 V and nominal bias
     - ≤ 14
     - 4.861 uA
     - fast 1×, 3.3 V
     - 9.14 uA
   * - gm_gain
     - Gm of the gain OTA at 1 MHz, nominal bias
     - no limit
     - 1.588 uS
     - tt 1×
     -
   * - gm_damping
     - Gm of the damping OTA at 1 MHz, nominal bias
     - no limit
     - 1.585 uS
     - tt 1×
     -
   * - halved_tail
     - Gm of the damping OTA with its tail devices at half width over its nominal Gm
     - no limit
     - 0.8219
     - tt 1×
     -
   * - offset_loop
     - Input offset of the loop OTA, sigma
     - ≤ 5
     - 8.959 mV
     - tt, 30 samples
     - −3.96 mV (missed)

The Gm window is placed about the tt value of 15.90 µS, from 14.63 µS to 17.26 µS (1.1798 from end to end). f0 follows Gm/C, and the MIM corners move it by 1/1.1 at slow and 1/0.9 at fast. With the tt f0 centred at 0.975 MHz, a loop Gm at the bottom of the window gives 0.816 MHz at slow and one at the top gives 1.177 MHz at fast, 2.0% inside both ends of the filter's f0 row.

With gm5's tails halved the damping Gm falls to 0.806 of its nominal value at slow, 0.822 at tt and 0.842 at fast. Q then rises from a centred 10 to about 12.4 at slow (10/0.806), above the 11.85 that the fault needs.

No budget was moved.

Trade-off
---------

``make study`` varies the length of the loop OTA's degeneration stripes about the design and holds every other part. The table is ``doc/data/ota_tradeoff.csv`` from ``python -m yanora.study.ota_tradeoff --jobs 2`` at commit 6c80182 (50 s on 2 cores). gm·R is the pair device's gm at tt and nominal bias times the resistance of one side, the excess phase is taken over each corner's trim range (tt at 1×, slow from 1× to 4×, fast from 0.5× to 1×), and the output conductance is at slow.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 12 12 16 16

   * - Stripe length (µm)
     - R a side (kΩ)
     - gm·R
     - Gm at tt (µS)
     - Spread, fast over slow
     - Reach at slow, 4× over 1×
     - Excess phase over the trim ranges (°)
     - Output conductance at 2.5× and 4× (nS)
   * - 6.345
     - 20.2
     - 0.92
     - 21.20
     - 1.207
     - 1.430
     - +0.004 to +0.199
     - 16.3 and 23.6
   * - 8.46
     - 26.6
     - 1.21
     - 18.17
     - 1.186
     - 1.360
     - −0.051 to +0.166
     - 14.3 and 20.9
   * - 10.575 (design)
     - 33.1
     - 1.50
     - 15.90
     - 1.171
     - 1.314
     - −0.109 to +0.126
     - 12.9 and 19.0
   * - 13.22
     - 41.1
     - 1.86
     - 13.76
     - 1.158
     - 1.275
     - −0.186 to +0.068
     - 11.7 and 17.4
   * - 16.92
     - 52.4
     - 2.38
     - 11.59
     - 1.145
     - 1.240
     - −0.297 to −0.023
     - 10.4 and 15.8

Only the design point meets every budget row. A shorter resistor fails the spread of gm_loop, theta_loop_fast and gout_loop_top (20.9 nS at 8.46 µm). A longer one fails reach_up_slow and theta_loop_slow, because the lead of the tails grows with the resistance. The excess phase window is what pins the resistor here, more than the spread and the reach.

Second simulation
-----------------

The loop OTA's Gm at tt and nominal bias is held against the pair's operating point in ``tests/test_ota_second_simulation.py``. The ``ota_ac`` bench reads 15.900 µS. The pair device carries gm = 45.36 µS and gmb = 10.15 µS, and one side's share of the degeneration is 33.06 kΩ.

- gm/(1 + gm·R) gives 18.15 µS, 14% above the bench. This form misses the 5% that was asked, and its test stays in as an expected failure.
- gm/(1 + (gm + gmb)·R) gives 16.00 µS, 0.6% above the bench. The pair's sources sit about 0.76 V above the substrate, so the body transconductance adds to the degeneration. The test holds this form within 5%.

THD curves
----------

``make study`` writes ``doc/data/ota_thd.csv``, the THD, HD2 and HD3 of each OTA cell's output current from ``.tran`` and ``.four`` at twelve amplitudes from 10 mV to 400 mV peak, at each corner and at 0.25×, 0.5×, 1×, 2× and 4× IBIAS. The nonlinear model takes α(\|V\|) from these curves.

At 141 mV peak the loop OTA's THD is almost all HD3 (1.00% at tt and 0.5×, 0.25% at 1×). The gain and damping OTAs carry HD2 as well, from the sink and the divider, and read 1.79% THD with 1.32% HD3 at tt and 0.5× (0.58% and 0.32% at 1×). No budget holds HD2, but the model's α takes the THD, so it enters there. The study's HD3 at tt and 1× equals the ``ota_hd3`` bench's to four digits, and a test holds that. The figures are from ``python -m yanora.study.ota_thd --jobs 2`` at commit 6c80182, which ran in 279 s on 2 cores.

OTA roles in the filter
-----------------------

``make study`` writes ``doc/data/ota_roles.csv`` from ``benches/study/ota_roles.sp``, with the OTA cells driven as the filter drives them. gm2 is ota_loop driven on inp, gm3 ota_loop on inn, gm4 ota_gain on inp and gm5 ota_damping on inn, each with 1 V ac on that input, the other input at VCM and out held at VCM by a 0 V source. The study runs one ac point a run at each corner, at 0.25×, 0.5×, 1×, 2× and 4× IBIAS and at 0.8 MHz to 1.4 MHz in 0.1 MHz steps (105 runs). The table is meant for the nonlinear model of the filter. The figures below are from ``python -m yanora.study.ota_roles --jobs 2`` at commit 6c80182, which ran in 102 s on 2 cores.

Every OTA under test has a bias cell of its own. With one bias cell for all, the single-ended drives moved vtail and the cascode biases of every OTA, and gout of ota_gain read 11.1 nS instead of 6.5 nS at tt, 1× and 1 MHz.

The figures are defined as follows:

- gm2_us to gm5_us are the magnitude of the output current over the input voltage.
- theta_p_deg is the lag of the product gm2·gm3 after gm3's inversion is removed. theta4_deg and theta5_deg are the lags of gm4 and gm5, with gm5's inversion removed. A lag reads positive.
- gout and cout are the real part and the imaginary part over 2πf of the admittance into out, with both inputs at VCM.
- cin and gin are the same for the driven input, with the other input and out at VCM. gin is negative in every row and reaches −1.56 nS against gout_loop of 3.9 nS to 19.0 nS on vm, so it is kept.

==================  ====================  ====================
Figure              tt, 1×, 1 MHz         Study range
==================  ====================  ====================
gm2, gm3            15.91 µS, 15.89 µS    8.76 µS to 21.6 µS
gm4, gm5            1.593 µS, 1.595 µS    0.850 µS to 2.165 µS
θp                  0.085°                −0.366° to 1.128°
θ4, θ5              5.47°, 5.58°          1.69° to 18.9°
gout loop           8.01 nS               3.92 nS to 19.0 nS
gout gain, damping  6.48 nS, 6.44 nS      2.09 nS to 17.9 nS
cout loop           3.58 fF               3.48 fF to 3.90 fF
cout gain, damping  1.19 fF               1.15 fF to 1.23 fF
cin, three inputs   11.93 fF to 11.94 fF  10.89 fF to 12.56 fF
gin, three inputs   −0.47 nS to −0.48 nS  −1.56 nS to −0.16 nS
==================  ====================  ====================

θp turns to a lead at 2× and 4× IBIAS at every corner, and is at its most negative at fast, 4× and 1.4 MHz. It is at its largest at slow, 0.25× and 1.4 MHz. θ4 and θ5 grow in proportion to frequency and fall as the bias rises.

``tests/test_ota_roles_study.py`` holds the row at tt, 1× and 1 MHz against a fresh run of the ``ota_ac`` bench. gm2 and gm3 agree with the loop OTA's Gm within 0.1%, and gm5 with the damping OTA's within 0.2%. θp agrees with twice the loop OTA's phase within 0.2%, θ4 and θ5 with the bench's within 0.8%, and gout_loop within 0.5%. cin_loop_inp is held against the RC corner of 13.3 MΩ into inp, which gives 11.93 fF once gin is taken in.

The study does not read the current that an output swing drives into the same OTA's inputs. gm5 has inn and out on vo, and gm2 has inp on vo and out on vm.

How the sizes were found
------------------------

The sizes came from a random search of the loop OTA, the bias cell and the small OTAs in ngspice at the three corners, whose scripts are not part of the repository, so the search cannot be repeated from it. Each trial was scored on the budget rows with a margin inside each limit. The matching of the small OTAs was then checked over 30 samples for a few divider and sink sizes, and the chosen point was written into ``design/ota.toml``. Only the signoff run above holds the result. Two couplings decided the sizes. The excess phase over the trim ranges spans 0.24° in that run, from the fast corner at half bias to the slow corner at 4×, so it fits the ±0.15° window only when the pair is short (1.15 µm) and the lead of the tails is set to centre it. The Gm spread and the reach at slow both follow gm·R, so they leave almost no room for each other.

Weaknesses
----------

- The headroom row is held at 4× IBIAS, where the budget is stated, and reads 104.7 mV at slow (4.7 mV to spare), in the loop load's cascode (``xload.xca1`` of ota_loop, with inp low, inn high and out high). Below 3× at slow the row is under 100 mV (57 mV at 2×, in the pair), and at nominal bias and below, with one input 141 mV above VCM and the other 141 mV below it, the pair's margin goes negative (−9.6 mV at slow and 1×, −56 mV at slow and 0.5×). The filter never drives one OTA with 282 mV between its inputs, but the row's combinations do. vcasn's level step grows with the current, while the pair needs a fixed step at low current, and no sizing of the level diodes gave both.
- The loop OTA's input offset has a sigma of 9.0 mV over 30 samples, against a stretch target of 5 mV, from the small load mirror. The vo level of the filter sits at VCM less gm2's offset, so 3 sigma moves vo by about 27 mV, which the headroom row's ±141 mV about VCM does not include.
- The Gm window holds with 0.36% to spare at the slow end and 0.35% at the fast end. gout_loop_top has 0.97 nS to spare at slow and 4×, the least of the output conductance rows, because the short load cascode gives less output resistance. The spread of the gain and damping OTAs on their own is 1.180 and 1.181, a little above the loop OTA's, because their ratio to the loop OTA moves 0.8% between slow and fast. Their own Gm is printed, and the tracking rows hold them to the loop OTA.
- The symmetric OTAs carry a systematic input offset of about −4.5 mV at tt (−3.6 mV at slow, −5.7 mV at fast, from the operating point named under Bias cell), because the sink's diode and output sit at different Vds.
- The rows are held on the schematics only. The lag budget leaves about 0.024° at the fast corner at half bias for the wiring capacitance at the pair and cascode nodes.
