Proofs of the model
===================

The nonlinear model of the design note "Nonlinear model" is held against the transistor-level filter schematic (``cells/bandpass.spice``) and against a study copy of it with an unenhanced Q near 30. Three proofs are made. The τQ proof holds the small-signal Q that the model predicts from the OTA role study against the Q fitted to the filter's ``.ac``. The hysteresis proof steps the input amplitude up and down at 0.97·f0 and compares the gains and the folds. The frequency-shift proof compares the large-signal peak of a stepped frequency sweep. The model has two forms. The reference form cuts each OTA's Gm by α = √(1 − THD), as the reference does. The describing form cuts it by the OTA's describing share, its fundamental output current over the amplitude. Both forms are compared, and the describing form is the one held.

Study copy at Q = 30
--------------------

At Q = 10 and nominal bias the loop OTAs lag only 0.03° to 0.12°, so a reversed or doubled θp changes Q by under 4% and no proof could tell the sense of the lag. ``yanora.study.q30`` writes a copy of ``design/ota.toml`` whose gain and damping OTAs divide their pair's current by 30 instead of 10 (30 diode islands in each divider), and netlists it into the study's run folder. gm4 and gm5 fall to a third, so the unenhanced Q rises to about 29 while the gain stays near 0 dB. The loop OTAs, the bias cell and the capacitor arrays are those of the filter, so the loop lags exactly as in the filter. At 0.5× IBIAS the lag grows to 0.27° at tt, τQ is 1.17, and a reversed or doubled lag moves the predicted Q by 20% to 25%.

Data
----

The transistor-level data are written by ``make study`` (outside CI) and committed in ``doc/data``.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - File
     - Generator
     - Holds
   * - ``tau_q_ac.csv``
     - ``python -m yanora.study.tau_q --jobs 2``
     - f0, −3 dB Q, gain and the biquad fit of the ``.ac`` of the filter (tt, slow, fast at 1×) and of the copy (tt, slow, fast at 0.5×, tt at 1×)
   * - ``q30_roles.csv``
     - the same
     - the OTA role figures of the copy's cells, in the format of ``ota_roles.csv``, from 0.6 MHz to 1.4 MHz
   * - ``large_signal.csv``
     - ``python -m yanora.study.large_signal --jobs 2``
     - the stepped frequency sweeps of the filter at every corner, at nominal and trimmed bias, at 30, 100 and 150 mVrms
   * - ``hysteresis.csv``
     - ``python -m yanora.study.hysteresis --jobs 2``
     - the stepped amplitude sweeps at 0.97·f0 of the filter and of the copy at tt, at 1× and 0.5×

``python -m yanora.model.proofs`` runs the three proofs of both forms on these files, prints their tables and draws the hysteresis plots. The short forms are the pytest cases of ``tests/test_proofs.py`` in ``make check``. They run the model on the committed data in about a minute of one core, and ``tests/test_tau_q_study.py`` repeats one transistor-level ``.ac`` of the copy to show that the committed data still describe the schematic.

τQ proof
--------

The model's Q is the Q of the loaded circuit of ``yanora.model.predict`` (Gm, θp, the lags of gm4 and gm5 and the OTAs' admittance on vo and vm, from the role study), read on its own response by the same biquad fit that the τQ study applies to the transistor-level ``.ac``. The fit takes the points of the −3 dB band of an 80-point grid in steps of f0/(20·Q) and fits 1/H of a bandpass biquad whose numerator carries a lag rising with frequency (the lag of gm4). The role figures are read at the model's own small-signal peak. C6 and C7 are the record's arrays scaled by the corner's MIM factor (``cap_cpara`` of the kit's capacitor corner library, 1.1 at slow and 0.9 at fast) with the 0.1 pF OUT load on C7. With the typical capacitance at every corner the model's f0 missed by ±9.6% at slow and fast, θp and the Gm values were read at the wrong frequency, and Q moved by up to 3%.

The proof holds the model's Q within 5% of the fitted Q at every case. The columns θp reversed and θp doubled give the model's Q with the lag's sense or size changed, and on the copy at 0.5× both fall outside 5%, so the proof can tell them. Q·τQ, eq. (8) is the closed form on the loaded damping sum, for comparison. The table is printed by ``python -m yanora.model.proofs`` (run at commit 4477ef6).

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 9 8 10 10 10 9 9 9

   * - Case
     - Corner
     - IBIAS
     - θp (°)
     - τQ
     - Q fitted
     - Q model
     - Error
     - Q·τQ, eq. (8)
     - θp reversed
     - θp doubled
   * - filter
     - tt
     - 1×
     - 0.084
     - 1.015
     - 10.157
     - 10.217
     - +0.59%
     - 10.169
     - 9.92
     - 10.37
   * - filter
     - slow
     - 1×
     - 0.119
     - 1.021
     - 10.204
     - 10.259
     - +0.54%
     - 10.216
     - 9.84
     - 10.48
   * - filter
     - fast
     - 1×
     - 0.033
     - 1.006
     - 10.068
     - 10.133
     - +0.65%
     - 10.082
     - 10.02
     - 10.19
   * - copy
     - tt
     - 0.5×
     - 0.274
     - 1.165
     - 35.324
     - 35.416
     - +0.26%
     - 34.588
     - 26.48
     - 42.61
   * - copy
     - slow
     - 0.5×
     - 0.285
     - 1.172
     - 35.173
     - 35.265
     - +0.26%
     - 34.550
     - 26.13
     - 42.74
   * - copy
     - fast
     - 0.5×
     - 0.251
     - 1.149
     - 34.952
     - 35.048
     - +0.27%
     - 34.120
     - 26.85
     - 41.37
   * - copy
     - tt
     - 1×
     - 0.084
     - 1.045
     - 31.090
     - 31.196
     - +0.34%
     - 30.746
     - 28.60
     - 32.68


The model reads Q 0.2% to 0.7% high at every case. The filter at nominal bias cannot tell the sense of the lag (a reversed θp lowers Q by 0.5% to 3.5%), which is why the copy is run. At 1× the copy's lag is 0.08°, and a doubled θp moves its Q by only 5%.

Frequency-shift proof
---------------------

The large-signal study drives the filter at a fixed input over ratios 0.900 to 1.030 of its small-signal f0 in steps of 0.005, rising and then falling, one settled ``.tran`` step a point from the last point's state. The input peak is √2 times 30, 100 or 150 mVrms over the small-signal peak gain. Each step settles until OUT's peak-to-peak and its fundamental change by under 0.1% from one period to the next, with at most 200 periods, and every step of the study settled. The peak of a sweep is the top of the parabola through the largest gain and its two neighbours. The model steps the same ratios of its own small-signal f0 with the same input rule, through ``yanora.model.sweep``, carrying the node amplitudes from step to step, and its peak is found the same way.

A form meets a case when its shift lies within 0.05 points plus 20% of the transistor level's shift. The 0.05 points are the parabola's and the grid's resolution, and the 20% is what we allow for the symmetric drive of the OTA THD study against the single-ended drive of the OTAs in the filter. The comparison is made at tt and nominal bias and at the fast corner's trimmed bias (0.50×, whose OTA figures are the tabled 0.5× ones). The table is printed by ``python -m yanora.model.proofs`` (run at commit 4477ef6).

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 8 12 12 12 14 14

   * - Corner
     - Bias
     - mVrms
     - Sweep
     - Transistor level
     - Describing
     - Reference
     - Describing − TL
     - Reference − TL
   * - fast
     - trimmed (0.50×)
     - 30
     - rising
     - -0.227%
     - -0.246%
     - -0.040% (miss)
     - -0.018
     - +0.188
   * - fast
     - trimmed (0.50×)
     - 30
     - falling
     - -0.339%
     - -0.246%
     - -0.040% (miss)
     - +0.094
     - +0.300
   * - fast
     - trimmed (0.50×)
     - 100
     - rising
     - -3.152%
     - -3.006%
     - -0.532% (miss)
     - +0.146
     - +2.620
   * - fast
     - trimmed (0.50×)
     - 100
     - falling
     - -3.286%
     - -3.006%
     - -0.532% (miss)
     - +0.279
     - +2.754
   * - fast
     - trimmed (0.50×)
     - 150
     - rising
     - -7.265%
     - -7.260%
     - -1.587% (miss)
     - +0.005
     - +5.678
   * - fast
     - trimmed (0.50×)
     - 150
     - falling
     - -8.751%
     - -8.105%
     - -1.587% (miss)
     - +0.646
     - +7.164
   * - tt
     - nominal (1.00×)
     - 30
     - rising
     - -0.054%
     - -0.062%
     - -0.010%
     - -0.009
     - +0.044
   * - tt
     - nominal (1.00×)
     - 30
     - falling
     - -0.159%
     - -0.062% (miss)
     - -0.010% (miss)
     - +0.096
     - +0.149
   * - tt
     - nominal (1.00×)
     - 100
     - rising
     - -0.831%
     - -0.747%
     - -0.125% (miss)
     - +0.084
     - +0.705
   * - tt
     - nominal (1.00×)
     - 100
     - falling
     - -0.942%
     - -0.747%
     - -0.125% (miss)
     - +0.195
     - +0.817
   * - tt
     - nominal (1.00×)
     - 150
     - rising
     - -2.130%
     - -1.768%
     - -0.310% (miss)
     - +0.361
     - +1.819
   * - tt
     - nominal (1.00×)
     - 150
     - falling
     - -2.260%
     - -1.768%
     - -0.310% (miss)
     - +0.491
     - +1.949


The describing form meets 11 of the 12 comparisons. At 100 and 150 mVrms it reads the shift 10% to 22% short at tt and 0% to 9% short at the fast trimmed bias, which is the sense of a compression that the symmetric drive of the THD study undercounts. At tt, nominal bias and 30 mVrms falling, it misses by 0.097 points against 0.082 allowed. That miss comes from the study, not the model. Each step stops settling with part of its envelope left, with a sign that follows the sweep, so the falling peak reads about 0.1 points below the rising one at every corner at 30 mVrms, where no loop exists, and the same 0.1 points appear on an ideal linear stand-in of the study's test. The case stays in ``tests/test_proofs.py`` as a listed miss. A settling threshold of 0.05% halved the offset on the stand-in for 17% more periods, and the study was not rerun with it.

The reference form predicts a sixth to a fifth of the describing form's shift, as the cubic law says (√(1 − THD) loses about HD3/2 of the fundamental where the describing function loses 3·HD3), and misses 11 of the 12 comparisons. Its misses stay in ``tests/test_proofs.py`` as listed misses with their figures. At the fast trimmed bias and 150 mVrms the transistor level and the describing form both jump (the rising and falling peaks differ by 1.5 points and 0.85 points), and the reference form shows no jump.

Hysteresis proof
----------------

The hysteresis study drives the filter and the copy at 0.97 of their small-signal f0 with input peaks stepped up and then back down over the same list, one settled ``.tran`` step an amplitude from the last step's state. A step settles when OUT's peak-to-peak and fundamental change by under 0.1% in a period, with at most 400 periods. The fine steps (7.5 mV, 5 mV, 4 mV and 2.5 mV) lie across the expected folds. The model steps the same inputs at 0.97 of its own small-signal f0. A step whose gain changes by more than 1 dB from the step before marks a fold, and a loop is present where the rising and falling gains differ by more than 1 dB at a step.

A form passes a case when it agrees with the transistor level on whether there is a loop, shows at least 0.3 dB of gain change over the range, places each fold within 10% of the transistor level's fold plus half of each fold's step, and holds the gain within 0.2 dB at every step at least one step away from the folds. Between the model's fold and the transistor level's the two sit on different branches, so those steps are left out with the folds. The fold amplitude goes as the inverse square root of the compression, so the 20% of compression that the shift proof allows moves a fold by about 10%. The table is printed by ``python -m yanora.model.proofs`` (run at commit 4477ef6). The worst gain error counts the steps that were compared.

.. list-table::
   :header-rows: 1
   :widths: 11 7 11 9 11 13 13 10 15

   * - Case
     - IBIAS
     - Form
     - Change
     - Loop, TL / model
     - Rising fold, TL / model
     - Falling fold, TL / model
     - Worst gain error
     - Verdict
   * - filter
     - 1×
     - reference
     - 0.40 dB
     - 0.05 / 0.00 dB
     - none / none mV
     - none / none mV
     - 1.21 dB (56 steps)
     - miss
   * - filter
     - 1×
     - describing
     - 1.42 dB
     - 0.05 / 0.00 dB
     - none / none mV
     - none / none mV
     - 0.39 dB (56 steps)
     - miss
   * - filter
     - 0.5×
     - reference
     - 0.84 dB
     - 0.05 / 0.00 dB
     - none / none mV
     - none / none mV
     - 1.28 dB (54 steps)
     - miss
   * - filter
     - 0.5×
     - describing
     - 1.54 dB
     - 0.05 / 0.00 dB
     - none / none mV
     - none / none mV
     - 0.25 dB (54 steps)
     - miss
   * - copy
     - 1×
     - reference
     - 0.28 dB
     - 4.75 / 0.00 dB
     - 246 / none mV
     - 226 / none mV
     - 6.55 dB (72 steps)
     - miss
   * - copy
     - 1×
     - describing
     - 6.57 dB
     - 4.75 / 4.41 dB
     - 246 / 270 mV
     - 226 / 254 mV
     - 0.78 dB (59 steps)
     - miss
   * - copy
     - 0.5×
     - reference
     - 0.34 dB
     - 5.74 / 0.00 dB
     - 126 / none mV
     - 114 / none mV
     - 7.39 dB (74 steps)
     - miss
   * - copy
     - 0.5×
     - describing
     - 7.32 dB
     - 5.74 / 5.82 dB
     - 126 / 131 mV
     - 114 / 119 mV
     - 0.53 dB (70 steps)
     - miss


The describing form agrees with the transistor level on the loop in all four cases. There is none on the filter, and the copy folds at 246 mV and 226 mV at 1× and at 126 mV and 114 mV at 0.5× (the describing form 270 mV and 254 mV, and 131 mV and 119 mV). Three of the four folds lie within the tolerance. The copy's falling fold at 1× lies 28 mV above the transistor level's, 1.4 mV past what is allowed. The gains miss the 0.2 dB everywhere, by up to 0.39 dB on the filter and 0.78 dB on the copy. The error grows at the top of each range, where the transistor level compresses more than the describing form. At 300 mV on the filter at tt and 1× the transistor level reads −0.50 dB and the describing form −0.11 dB. This is the undercount that the shift proof shows at tt, and it points at the drive of the OTA THD study (see Weaknesses). The hysteresis proof is therefore a listed miss of the held form, in ``tests/test_proofs.py`` and in the pending list (yanora:proof:hysteresis). The test suite still holds that the describing form agrees on the loop and shows 0.3 dB of change in every case.

The reference form finds no loop on the copy, where the transistor level jumps by 3.9 dB and 4.3 dB, and its gain moves by only 0.28 dB over the copy's range at 1×. It misses every case.

On the copy the transistor-level steps slow near each fold, from about 30 periods a step to 255 periods at the rising fold at 1× and 320 periods at the falling fold at 0.5×. Two steps of the copy at 0.5× reached the 400 periods without settling, and they stay in the data. Above the upper fold at 1× some steps settled after two periods, because the change of a ringing envelope crossed under 0.1% between two periods. Their gains lie about 0.02 dB below the line through their neighbours.

.. figure:: proofs_hysteresis_q10.png

   The Q = 10 filter at tt, 1× and 0.5× IBIAS, 0.97·f0: the transistor level and both forms, rising and falling (generated by ``python -m yanora.model.proofs``, run at commit 4477ef6).

.. figure:: proofs_hysteresis_q30.png

   The Q = 30 copy at tt, 1× and 0.5× IBIAS, 0.97·f0 (generated by ``python -m yanora.model.proofs``, run at commit 4477ef6).

THD at the large-signal peak
----------------------------

Below the small-signal f0 the gain rises with amplitude, so the largest output and THD sit at the large-signal peak, not at f0. The rising sweeps of the large-signal study give these figures. The falling sweeps agree within 0.03 points of THD, except where the sweep jumps.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 12 12 12

   * - Corner
     - Bias
     - mVrms
     - Peak shift
     - Gain at the peak
     - THD at the peak
     - THD at f0
   * - tt
     - nominal (1.00×)
     - 30
     - -0.05%
     - -0.00 dB
     - 0.10%
     - 0.10%
   * - tt
     - nominal (1.00×)
     - 100
     - -0.83%
     - +0.01 dB
     - 0.37%
     - 0.34%
   * - tt
     - nominal (1.00×)
     - 150
     - -2.13%
     - +0.01 dB
     - 0.71%
     - 0.54%
   * - tt
     - trimmed (1.03×)
     - 30
     - -0.05%
     - -0.02 dB
     - 0.10%
     - 0.10%
   * - tt
     - trimmed (1.03×)
     - 100
     - -0.79%
     - -0.01 dB
     - 0.35%
     - 0.33%
   * - tt
     - trimmed (1.03×)
     - 150
     - -1.98%
     - -0.00 dB
     - 0.68%
     - 0.52%
   * - slow
     - nominal (1.00×)
     - 30
     - -0.06%
     - +0.04 dB
     - 0.12%
     - 0.12%
   * - slow
     - nominal (1.00×)
     - 100
     - -1.02%
     - +0.04 dB
     - 0.46%
     - 0.42%
   * - slow
     - nominal (1.00×)
     - 150
     - -2.75%
     - +0.04 dB
     - 1.07%
     - 0.74%
   * - slow
     - trimmed (2.28×)
     - 30
     - +0.01%
     - -0.36 dB
     - 0.05%
     - 0.05%
   * - slow
     - trimmed (2.28×)
     - 100
     - -0.21%
     - -0.37 dB
     - 0.14%
     - 0.14%
   * - slow
     - trimmed (2.28×)
     - 150
     - -0.58%
     - -0.37 dB
     - 0.27%
     - 0.26%
   * - fast
     - nominal (1.00×)
     - 30
     - -0.04%
     - -0.08 dB
     - 0.11%
     - 0.11%
   * - fast
     - nominal (1.00×)
     - 100
     - -0.74%
     - -0.07 dB
     - 0.35%
     - 0.33%
   * - fast
     - nominal (1.00×)
     - 150
     - -1.82%
     - -0.06 dB
     - 0.60%
     - 0.49%
   * - fast
     - trimmed (0.50×)
     - 30
     - -0.23%
     - +0.32 dB
     - 0.23%
     - 0.22%
   * - fast
     - trimmed (0.50×)
     - 100
     - -3.15%
     - +0.36 dB
     - 0.90%
     - 0.65%
   * - fast
     - trimmed (0.50×)
     - 150
     - -7.27% (jump)
     - +0.67 dB
     - 1.72%
     - 0.86%

Deliberate test bugs
--------------------

The four patches of the design note "Nonlinear model" are also run against these proofs. ``tests/test_model_faults.py`` applies each to a copy of the package, with the committed data, and runs the proofs listed below on the copy, which must fail. An unpatched copy must pass the same proofs.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Patch
     - Change
     - Proofs that must fail
   * - model_theta_reversed
     - e^(+jθp) on the loop term
     - the τQ proof on the copy at 0.5× at tt, slow and fast
   * - model_theta_doubled
     - e^(−2jθp) on the loop term
     - the τQ proof on the copy at 0.5× at tt, slow and fast
   * - model_alpha_one
     - α = 1 whatever the THD
     - the reference form's shift as the cubic law's share of the describing form's
   * - model_describing_one
     - a describing share of 1 at every amplitude
     - the describing form's frequency shift at tt, nominal bias and at the fast trimmed bias, at 100 and 150 mVrms rising

Weaknesses
----------

- The describing shares come from the OTA THD study, which drives each OTA symmetrically with its output held at VCM. In the filter each OTA is driven on one input with the other at VCM, and its output swings. Neither the common-mode swing nor the output swing is in the share, and the shift comparison shows the model reading the shift up to 22% short at tt.
- Each transistor-level step stops settling with part of its envelope left, with a sign that follows the sweep. The frequency sweeps put their falling peak about 0.1 points below the rising one even at 30 mVrms, and on the ideal stand-in of the amplitude study up and down differ by up to 0.032 dB at the 0.1% limit.
- Each system is driven at the ratios of its own small-signal f0, so the model's small-signal f0 error (0.1% to 0.2% with the corner capacitors) is not charged to the hysteresis and shift proofs. The τQ proof does not compare f0.
- The copy's gain and damping OTAs take the describing shares and THD curves of the filter's cells, because the share of a linear divider's output is that of its input. This was not measured on the copy's cells.
- The trimmed biases are read from the tabled OTA figures within 2% (0.50× at fast). The slow corner's trim of 2.28× has no tabled ratio within 2%, so the shift proof is made at tt and at fast only.
- In CI the proofs run the model on the committed transistor-level data. Only one ``.ac`` of the copy (``tests/test_tau_q_study.py``) and the first three amplitude steps of the filter (``tests/test_proofs_fresh.py``) are repeated at transistor level, so a change of the schematic that leaves those points alone goes unseen until ``make study`` is run again.

Run time
--------

On the machine of these runs the τQ study took 131 s on 2 cores (``--jobs 2``), the large-signal study 33.5 minutes on 2 cores (``--jobs 2``, 972 steps) and the hysteresis study 30.9 minutes on 2 cores (``--jobs 2``). The committed hysteresis data come from a second run with ``--jobs 4`` on 4 cores (31.7 minutes, set by the copy at 0.5×), which gave every step within 5·10⁻⁶ dB of the first, with the same periods. The proofs themselves take 14 s. In ``make check`` the short forms take about a minute, the fault runs on copies about 30 s, and the fresh transistor-level runs about 45 s.
