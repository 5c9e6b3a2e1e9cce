Design review findings
======================

The plan was read against the specification in two reviews. The first gave findings R1 to R8. The second, a later reading of the plan, gave cases S1 to S4. A third look at the OTA and a fourth review of it changed the OTA budgets, and the last section names the row that covers each of their cases. This table keeps, for each, the failing case, its severity, what was done, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row says so, and the open item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - An ABBA row with shared diffusion joins the two sources of a pair, so the OTA's degeneration between them is shorted or LVS fails. An end dummy beside a drain is a real device to LVS.
     - high
     - Every device letter is its own island of an even finger count (source, drain, source), and a dummy is an island whose gate and both diffusions sit on one rail. The pairs have split sources (pins sa and sb). mirror_simple, mirror_cascoded, pair_interdigitated and pair_common_centroid are all drawn this way.
     - LVS in ``signoff run signoff/primitives.toml`` of pair_interdigitated and pair_common_centroid at three sizes, with sa and sb as separate ports, and of mirror_simple and mirror_cascoded at three sizes. pair_interdigitated_small is one island a letter between two end dummies (DABD), and its LVS matches two devices with both dummies dropped. ``tests/test_split_sources.py`` reads its extracted devices (four dummy fingers with every terminal on VSS, and no device from sa to sb) and its lvs item in the last signoff report, and ``tests/test_netlist.py`` holds the pair netlists to separate source nets. The own structure check reads every primitive's GDS in ``tests/test_structure_check.py`` and fails a matched row whose end island is not a dummy tied to one net, a common-centroid array without its dummy rows, and a MOS outside a closed ring of its substrate type. The signoff faults guard_ring_deleted and dummy_row_deleted plant the last two in a copy.
   * - R2
     - The tuning range was computed the wrong way round, and an untrimmed slow corner at 0.82 MHz needs about twice the bias current, which breaks the trimmed supply row at 100 µA nominal.
     - high
     - Tuning range 0.4 to 2.5 times nominal, tuning exponent at least 0.3, nominal supply at most 80 µA, and the trimmed supply held at the slow corner by the sizing search.
     - Revised by measurement. The budgets now in force are those of ``signoff/ota.toml``: an IBIAS range of 0.25 to 4 times nominal, Gm at 4× at least 1.25 times Gm at 1× at tt and 1.30 times at slow, Gm at 0.25× at most 0.80 times at tt and fast, a Gm window of 1.18 from end to end at nominal bias, and at most 50 µA of supply at nominal bias. On the filter schematic the ``tune`` bench trims slow to 2.28× and fast to 0.50× (supply_trimmed row, at most 200 µA at 3.3 V), see the design note "Bandpass filter". Later: the unit test of the sizing search's trim factor.
   * - R3
     - Headroom was budgeted at nominal bias. At the trimmed slow corner the tails leave saturation and f0 stalls below 0.995 MHz.
     - high
     - One degeneration resistor between split sources with a tail half under each side, so the resistor carries no DC. 100 mV of headroom held at 2.5 times IBIAS at slow and at slow and cold.
     - The OTA row ota:spec:headroom (``signoff/ota.toml``): the least Vds − Vdsat over every device of the three OTA cells and the bias cell, with each input and the output at VCM ± 141 mV in all eight combinations and the cascode biases from ota_bias, at least 100 mV at 4× IBIAS at every corner (104.7 mV at slow on the schematic, in the loop load's cascode). The budget now stands at 4×, the top of the trim range, rather than 2.5×. On the filter, the project row headroom holds headroom_mv of the ``tune`` bench, the least margin over every device at the trimmed bias, to at least 100 mV at every corner (118.9 mV at fast on the schematic). Later: the slow and cold crossing (pending row yanora:study:crossings).
   * - R4
     - With gm5 set to ω0·C/10 the realised Q is about 9.5, and halving gm5's tail gives Q 11.2 to 11.4, inside the 11.5 limit, so the planted fault is not caught.
     - medium
     - gm5 is sized below gm4 by the loading so that the realised Q is 9.8 to 10.3 at tt, with a tail width per damping instance. The sizing search predicts the faulted Q and asks for at least 11.85 at one corner.
     - The gm5_tail_halved fault (``tests/faults/gm5_tail_halved.patch``, which halves the tail finger width of ota_damping in the OTA records) in ``signoff run signoff/bandpass.toml``. It is caught by spec:q on the schematic at all three corners, with the faulted Q given in the design note "Bandpass filter". Later: a sizing test with the loading at its budget edge.
   * - R5
     - Output conductance was charged to Q alone and stated at nominal bias, while gain follows Q and the conductance grows faster than Gm under trim, so gain_trimmed reads −1.06 dB to −1.62 dB at slow.
     - medium
     - One combined budget, the output conductance at vo and vm at most 5% of gm5, held at the slow corner's trimmed bias at 85 °C.
     - The OTA rows gout_loop, gout_gain and gout_damping (at most 15 nS at 2.5× IBIAS) and gout_loop_top, gout_gain_top and gout_damping_top (at most 20 nS at 4×), held at every corner by the ``.ac`` of each OTA's output admittance in ``benches/ota_ac.sp``. At slow and 4× the four OTAs add to 65 nS at vo and vm on the schematic, 3.4% of gm5 there. The bench's arithmetic is held against a known resistor in ``tests/test_ota_benches.py``. Later: the q_trimmed and gain_trimmed rows at slow.
   * - R6
     - A ±8% Gm budget with ±10% MIM puts the fast corner on the 1.2 MHz limit.
     - medium
     - Gm budget +6% at fast and −8% at slow, f0 at tt after extraction between 0.98 MHz and 0.99 MHz, and a penalty in the search for an f0 margin under 3% at fast.
     - The OTA row gm_loop: the loop OTA's Gm at nominal bias inside a window 1.18 from end to end (14.63 µS to 17.26 µS about 15.90 µS at tt) at every corner, which centres the tt f0 at 0.975 MHz with 2% to both ends of the f0 row (doc/ota.rst). The plan's budget is now the ratio of 1.18 with a centred f0, not +6% and −8%. Later: the f0 row at fast after extraction, and a hand check of the fast f0 against Gm/C from the OTA ``.ac`` and the MIM corner, within 1%.
   * - R7
     - At Q = 10 and θp of 0.3°, a reversed, doubled or missing θp still lands within 20% of the fitted Q, so the τQ and hysteresis proofs cannot fail.
     - medium
     - The τQ proof also runs on a study copy with an unenhanced Q near 30. The output conductance comes from its own ``.ac``. The hysteresis proof compares gains point by point within 0.2 dB over a range with at least 0.3 dB of change, on both copies.
     - The model's deliberate test patches that reverse θp, double it and force α to 1 (``tests/faults/model_*.patch``), each applied by ``tests/test_model_faults.py`` to a copy of the package. Each fails the model's proofs of the sense of θp, the Fig. 3 dip or the Table 1 example (design note "Nonlinear model"), and each also fails a proof against the transistor level (design note "Proofs of the model"). The reversed and doubled lags fail the τQ proof on the Q = 30 copy at 0.5× IBIAS, where they move the predicted Q by −25% and +20%. α = 1 fails the check that the reference form's frequency shift is the cubic law's sixth of the describing form's. The model's loaded predictions take the output conductance from the role study's ``.ac`` (``doc/data/ota_roles.csv`` and ``doc/data/q30_roles.csv``), not from a Q fit.
   * - R8
     - ``.four`` analyses the last period of the fundamental it is given, so "ten cycles" at f0/10 would miss 2f0 and 3f0 and read near zero.
     - medium
     - ``.four`` at this run's f0 over the last period, after 12 time constants, with a maximum step of 1/(400·f0).
     - The ``thd`` bench on ideal stand-ins in ``tests/test_bandpass_thd.py``: a B-source waveform with 1% HD2 and 1% HD3 reads 1.41%, and a pure sine under 0.01%. The bench analyses the last of 21 periods at this run's f0 and steps at most 1/(100·f0), held against 60 periods from rest at 1/(200·f0) (fifth review, V5).

Second review
-------------

The second review worked its cases from the plan alone. The filter is not built yet, so S1 to S3 cannot be simulated. Their arithmetic was redone by hand and holds for the plan, and each rule now stands in the reason of the pending rows that the filter will close. S4 was run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The ``thd`` bench runs only at nominal bias. At the fast corner on its budget, trimming to 1.0 MHz takes IBIAS down to about 0.61 of nominal while the input stays at 141 mV peak, so the third-order error rises 2.2 to 2.8 times. A filter that reads 0.5% at nominal bias reads 1.1% to 1.4% at 1 MHz and still passes every row.
     - medium
     - The ``thd`` bench will measure at nominal bias and at the bias that gives 1.0 MHz, and print the larger as thd_pct. The sizing search will hold both.
     - On the OTA cells, the rows hd3_loop, hd3_gain and hd3_damping hold HD3 at 141 mV peak at 0.5× and 1× IBIAS at every corner, and theta_loop_fast holds the excess phase at the fast corner from 0.5× to 1×. On the filter schematic, the ``thd`` bench prints as thd_pct the larger of the THD at nominal bias and at the bias that gives 1.0 MHz, and the rows thd, thd_mc and thd_mc_fast read it (``signoff/bandpass.toml``). Pending row yanora:sizing:optuna carries the rule into the search.
   * - S2
     - OUT is the resonator node, so any load capacitance adds to C7. A 0.5 pF load lowers f0 by 1/√1.25 and raises Q by 1.118, which puts the slow corner at 0.73 MHz, beyond the 2.5 times trim range, and Q at 11.5.
     - medium
     - The filter will state an OUT load capacitance range in its port table and datasheet, every filter bench will carry the nominal load, the sizing search will count it in C7, and both ends of the range will be run.
     - Every filter bench carries ``.param cload=0.1p`` on OUT, and the filter record counts it in C7. W1 gives the load at which the f0 row is held and where it fails. The project row tuning_load holds the trim at 0 pF and 0.2 pF, and f0_load prints the untrimmed f0 there. The port table of the design note "Bandpass filter" states the range.
   * - S3
     - Every OTA is referred to VCM while C6 and C7 return to VSS. With ripple v on VCM and IN, the node equations at f0 (C6 = C7, gm2 = gm3 = ω0·C, gm5 = gm3/10) give vo = (11 − 10j)·v, about 15 times. A high-value divider on VCM therefore lets a few millivolts of supply ripple reach OUT at tens of millivolts.
     - medium
     - The filter will have a VCM-to-OUT ``.ac`` bench, and its port table and datasheet will state the largest VCM ripple and source impedance, with the filter benches run at that impedance.
     - The ``vcm`` bench (``benches/vcm.sp``) prints the ripple gain at f0, the largest ripple and the largest source resistance, held against an ideal biquad by hand in ``tests/test_bandpass_small_benches.py``. The study deck ``benches/study/vcm_return.sp`` weighs the return of C6 and C7 to VCM. Both are in the design note "Bandpass filter".
   * - S4
     - ``alterparam`` takes effect only after ``reset``, which reads the deck again. If that redrew the mismatch, each step of the trim search in tuning_mc would measure another chip.
     - medium
     - None needed under signoff, which sets ``.option seed`` for each sample, and under a fixed seed the re-read draws the same mismatch again (see the mismatch-across-reset study). Our own Monte Carlo runs must set a seed for each sample in the same way. The ``tune`` bench will carry the repeat check.
     - The mismatch-across-reset study (``benches/study/mismatch_reset.sp``). The ``tune`` bench prints f0_repeat_hz, the f0 on return to nominal bias after the search less the first f0, and the project row tune_repeat holds it within 1 kHz over 20 samples at tt.

Third and fourth reviews: the OTA budgets
-----------------------------------------

The third look at the OTA and a review of it, both outside the project, changed the OTA budgets. Each case is now a row of ``signoff/ota.toml``, held on the schematics at the corners and biases below and pending as ``ota:spec:ROW`` until the layouts are extracted. The figures are in doc/ota.rst.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Failing case
     - Row that covers it
   * - Lead
     - A lead capacitor that overshoots gave 0.67° of lead, which lowers Q as a lag raises it, and passed a budget written as a lag of at most 0.15°.
     - theta_loop, theta_loop_slow and theta_loop_fast hold the loop OTA's excess phase between −0.15° and +0.15°, both ways.
   * - Reach
     - The reach was held in both directions at every corner, though slow only trims up and fast only trims down.
     - reach_up (at least 1.25 at tt), reach_up_slow (at least 1.30 at slow) and reach_down (at most 0.80 at tt and fast). The other direction of each extreme corner is printed by the stretch rows reach_up_fast and reach_down_slow.
   * - U1
     - The 1:K mirrors of the look matched too poorly: σ(gm4/gm5) of about 9%.
     - match_gain (σ of gm4/gm5 at most 2.5%) and match_loop (σ of the loop Gm over gm5 at most 3%), 30 samples at tt, with all cells side by side in one bench.
   * - U2
     - The ratio of the look's mirrors moved −7.9% to +7.3% over corners and bias, and with gm5's tails halved Q rose only to 11.04 to 11.63.
     - track_loop (loop over damping within ±5% of its tt value) and track_gain (gain over damping within ±2%) from 0.5× to 4× at every corner. The stretch row halved_tail prints the damping Gm with its tails halved over its nominal Gm at each corner.
   * - U3
     - Over 0.5× to 4× at every corner the loop OTA's phase spans more than the ±0.15° window.
     - The window is held at each corner over the bias that it trims to: theta_loop at 1× at every corner, theta_loop_slow from 1× to 4× at slow, and theta_loop_fast from 0.5× to 1× at fast.
   * - U4
     - The output conductance was held at 2.5×, while slow trims to 3.6× to 4×.
     - gout_loop_top, gout_gain_top and gout_damping_top hold every OTA, the small ones included, to 20 nS at 4×.
   * - U5
     - The headroom row swung only the output, while an input at VCM ± 141 mV takes about 120 mV off the pair's margin.
     - headroom swings each input and the output to VCM ± 141 mV in all eight combinations, with the cascode biases from ota_bias.

Area levers and the datasheet
-----------------------------

A review of the plan's area levers (a ring of narrow MIM strips as dummies, the arrays placed over the OTAs) and of the datasheet's tables gave cases T1 to T4. T1 and T4 are covered by the compact primitives and the area function of the design note "Layout primitives". T2 waits for the datasheet and T3 for the OTA layouts, both open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Failing case
     - Row, run or test that covers it
   * - T1
     - A dummy strip at MIM.a width gets one Vmim column and a TopMetal1 plate narrower than TM1.a, and a strip 1.70 µm from the outer units breaks TM1.b.
     - cap_array_strip at three sizes, with strips 2.40 µm wide and 1.73 µm from the outer units, passes DRC, LVS and extraction in ``signoff run signoff/primitives.toml``. The record refuses 2.395 µm and 1.725 µm (``tests/test_records.py``), and scratch arrays of 2.395 µm strips and of 1.70 µm spaces failed TM1.a and TM1.b in DRC. The structure check takes a strip as a dummy row or an end dummy, and the signoff fault dummy_strip_deleted (the strip above the matched rows taken out) is caught as ``dummy row missing``.
   * - T2
     - A datasheet that shows only the locked corners, which keep rppd typical, claims a coverage that was not judged.
     - Not built yet (pending yanora:doc:datasheet).
   * - T3
     - Under an array the Metal5 plate loads the OTA's mirror node, which the lag budget feels.
     - Not built yet, as the OTA layouts are not drawn (pending ota:spec rows).
   * - T4
     - With the arrays over the OTAs, the summed bounding-box area charges the search for OTA area that the filter does not pay.
     - The objective stays the summed area, from ``yanora.layout.area``, which equals signoff's area figure on all 30 primitives (``tests/test_layout_area.py`` holds one of each kind within 1%). The blind spot is stated beside the sums in the design note "Layout primitives". The placed outline beside the sum waits for the sizing search (pending yanora:sizing:optuna).

Fifth review: the landed OTA cells in a filter
----------------------------------------------

The fifth review wired the landed OTA cells as the plan's filter. Its cases are now held on the filter schematic, ``cells/bandpass.spice``, by ``signoff/bandpass.toml``. The figures are in the design note "Bandpass filter". V2, W2 and W4 are held by the proofs of the design note "Proofs of the model".

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Failing case
     - Row, run or test that covers it
   * - V1
     - Scaled from the small-signal gain alone, OUT reads 11% low at the fast trimmed bias and understates THD.
     - The ``thd`` bench rescales the input in up to three further runs until OUT is within 3% of 141.4 mV peak, and voids the run otherwise. At the fast trimmed bias OUT goes from 125.5 mV to 135.6 mV and 140.9 mV. ``tests/test_bandpass_thd.py`` holds a compressive stand-in that must land within 3%, and OUT just inside and outside 3%.
   * - V2
     - α = √(1 − THD) undercounts compression, so the reference form cannot follow the transistor-level filter.
     - The describing form of the model, fed by the fundamental column of the OTA THD study, with a hand check on a cubic B-source. In the frequency-shift proof the describing form meets the transistor level within its tolerance on 11 of 12 comparisons (tt 1×, 100 mVrms −0.75% against −0.83% and −0.94%), while the reference form predicts a sixth of the shift (−0.13%) and misses 11 of 12, which stay in ``tests/test_proofs.py`` as listed misses.
   * - V3
     - With the cmim corners the untrimmed f0 spans 1.43 end to end, so a tt f0 of 1.0 MHz fails at fast.
     - The f0 row at three corners on the schematic with the nominal 0.1 pF on OUT: 0.8358 MHz to 1.1879 MHz, with the tt f0 of 0.9924 MHz 1.7% above the centre of 0.9759 MHz for the wiring that extraction adds. The c6_quarter_cut fault fails it at fast.
   * - V4
     - THD binds at the fast corner's trimmed bias.
     - The thd row, whose figure is the larger of nominal and trimmed bias: 0.749% at fast and 0.50× IBIAS. The large-signal study puts the peak at 100 mVrms 3.2% below f0 there, with 0.90% of THD at the peak against 0.65% at f0 (design note "Proofs of the model").
   * - V5
     - A 60-period transient of the filter is too slow for thd_mc in CI.
     - The ``thd`` bench starts from ``.ic`` at the linear steady state and settles 20 periods at a step of at most 1/(100·f0). ``tests/test_bandpass_thd.py`` holds it against ``benches/study/thd_long.sp``, 60 periods from rest at 1/(200·f0), within 2% at tt (−0.48%) and at the fast trimmed bias (+0.32%).
   * - W1
     - The f0 row at 0 pF and 0.2 pF of OUT load leaves ±0.2% for the centring.
     - The ac bench holds the f0 row at 0.1 pF. The stretch row f0_load prints the untrimmed f0 at 0 pF and 0.2 pF (0.8214 MHz to 1.2140 MHz), and the schematic fails the f0 row at fast with no OUT load (pending bandpass:spec:f0). The project row tuning_load holds the trim at 0 pF and 0.2 pF (0.99976 MHz to 1.00031 MHz).
   * - W2
     - At nominal bias a reversed or doubled θp moves Q by under 5%, so the τQ proof passes either.
     - The τQ proof on the Q = 30 copy at 0.5× IBIAS (θp 0.27° at tt at its f0, τQ 1.17), where the predicted Q is within 0.3% of the fit at three corners and a reversed or doubled θp moves it by −25% and +20%. ``tests/test_proofs.py`` holds both the proof and that the reversed and doubled values fall outside 5%.
   * - W3
     - The loop OTA's offset adds second harmonic at the fast trimmed bias, and thd_mc draws mismatch only at tt.
     - The locked row thd_mc_fast, 20 samples at the fast corner. It misses on the schematic: 6 of 20 samples read over 1%, worst 1.50%, because samples whose f0 sits high trim deeper. It stands in the pending list as bandpass:spec:thd_mc_fast/schematic, with the lever that the sizing search must take.
   * - W4
     - Near a fold the envelope slows without bound, so a fixed settling count places the transistor-level jump wrongly, and steps between the two folds read far apart.
     - The hysteresis study settles each step until OUT changes by under 0.1% in a period, with at most 400 periods. On the copy the steps slow from about 30 periods to 255 and 320 periods at the folds. The proof compares the folds within 10% plus half of each fold's step and the gains only a step away from the folds, leaving out the steps between the model's fold and the transistor level's. The copy folds at 246 mV and 226 mV (tt, 1×) and 126 mV and 114 mV (0.5×). The describing form agrees on the loop in all four cases and places three of four folds within the tolerance, but misses the 0.2 dB by up to 0.78 dB, a listed miss (pending yanora:proof:hysteresis).
   * - W5
     - One ``units`` field for A and B of an array ties a cut of C6 to C7.
     - C6 and C7 are cap_array records of their own in ``design/bandpass.toml``, C6 with 16 units a side. ``tests/test_bandpass_records.py`` holds that a quarter cut leaves a valid record and C7 alone, and the c6_quarter_cut fault fails spec:f0 (1.370 MHz at fast).

