Nonlinear model
===============

``yanora.model`` is the model of "Impact of OTA Nonlinearities on the Performance of Continuous-Time OTA-C Bandpass Filters" (Hiser and Geiger), written in plain Python with numpy and scipy. It predicts the distorted frequency response of the filter, that is the ratio of the output fundamental to a pure input, from the THD curve of each OTA and the excess phase θp of the loop. The filter is the two-integrator loop of the reference's Fig. 1: gm4 from IN to vo, gm5 damping vo, gm2 from vo to vm and gm3 from vm back to vo, with C7 on vo and C6 on vm.

Model
-----

Each OTA's Gm is cut by α = √(1 − THD) of the amplitude across its inputs (eq. (3)), and the cut values go into the filter's transfer functions. A lag of the gm2·gm3 product raises Q, so the loop term carries e^(−jθp) with θp positive for a lag, and τQ = 1/(1 − Q·sin θp) (eq. (8)). Eq. (4a) prints its loop term as (gm2/C6)(gm3/C6). We follow eq. (4b) and the circuit, so the loop term is gm2·gm3/(C6·C7).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Function
     - Gives
   * - ``alpha(thd)``
     - Eq. (3), with THD as a fraction (0.008 for 0.8%).
   * - ``tau_q(q, theta_p)``
     - Eq. (8), θp in radians and a lag positive.
   * - ``distorted(q, h_max, theta_p, thd_vi, thd_vm, thd_vo)``
     - Eqs. (5a) to (5c) with (6a) and (6b). Returns ``w0_ratio`` (ω̃0/ω0), ``q`` and ``h_max``.
   * - ``distorted_each(q, h_max, theta_p, alpha2, alpha3, alpha4, alpha5)``
     - The same steps with an α of each OTA. γp becomes √(α2·α3)/α5, and the forms are eq. (5) when α2 = α5 = α(\|Vo\|), α3 = α(\|Vm\|) and α4 = α(\|Vi\|).
   * - ``responses``, ``t_bp``, ``t_m``
     - Vo/Vi and Vm/Vi at ω from the currents into vo and vm, complex. With the optional lags of gm4 and gm5 and conductances on vo and vm at zero, these are eqs. (4a) and (4b).
   * - ``measure(transfer, low, high)``
     - The peak, the Q from the −3 dB points and the peak gain of a response, as the filter's ac bench defines them.
   * - ``sweep(steps, gm2, gm3, gm4, gm5, c6, c7, theta_p, curves)``
     - The iteration of eq. (7) over steps of (ω, \|Vi\|). It returns each step's \|Vi\|, \|Vo\| and \|Vm\|, the gain, the ω0 ratio of eq. (5a) and how far \|Vo\| still moved in the step's last iteration.
   * - ``LinearCurve``, ``TableCurve``, ``load_study(path)``
     - THD curves. ``load_study`` reads every (cell, corner, IBIAS) curve of ``doc/data/ota_thd.csv``.
   * - ``DescribingCurve``, ``load_describing(path)``
     - Describing shares Gm(A)/Gm0 of the describing form. ``load_describing`` reads every (cell, corner, IBIAS) curve of the fundamental column of ``doc/data/ota_thd.csv``.
   * - ``FORMS``
     - The two forms by name, ``reference`` and ``describing``. ``sweep`` and ``distorted`` take ``form=`` and refuse a curve of the other form.

The sweep carries \|Vo\| and \|Vm\| from step to step and gives each OTA the amplitude that it sees (gm4 \|Vi\|, gm2 and gm5 \|Vo\|, gm3 \|Vm\|). Each step runs a fixed 200 iterations, and each iteration moves the amplitudes 0.3 of the way to \|T\|·\|Vi\|. Plain substitution overshot on the upper branch near a jump of the Q = 150 filter below and settled on loops that were not there.

Every curve takes the differential peak amplitude across the OTA's inputs in volts and gives THD as a fraction. The curves of the OTA study are tabled in differential peak mV. They are interpolated by a monotone cubic in log-log, fall with the slope of their first segment below 10 mV, and refuse an amplitude past their last point (400 mV). Eq. (9) of the reference takes the rms amplitude, and its curve converts peak to rms in ``peak_to_rms``, the only conversion in the package. A THD of 1 or more, a negative or NaN THD, and a curve file that is missing, empty, garbled, incomplete or not monotonic raise an error that names the file and line.

Describing-function form
~~~~~~~~~~~~~~~~~~~~~~~~

α = √(1 − THD) counts the harmonics' share as lost fundamental. For a cubic characteristic I = G·(v − a3·v³) the fundamental at peak A is G·A·(1 − 3·a3·A²/4), while α is about 1 − a3·A²/8, so the reference form sees a sixth of the compression. The describing form takes each OTA's Gm at an amplitude as its fundamental output current over that amplitude, read from the fundamental column of the OTA THD study. The small-signal Gm0 comes from the two smallest amplitudes on the law Gm(A) = Gm0 − b·A², which is exact for a pure cubic. The share Gm(A)/Gm0 is interpolated as a monotone cubic of 1 − share in log-log. Below the first point it follows the A² law to 1, and past the last point it fails. A curve whose share does not fall with amplitude, or a garbled or missing row, is refused with its file and line.

The hand check in ``tests/test_model_describing.py`` runs the THD study's own measurement on B-source stand-ins with a known cubic term (1.5% to 6% of compression at 141 mV). The share agrees with 1 − 3·a3·A²/4 within 1.4·10⁻⁵, and α of the same rows shows 5.6 to 5.9 times less compression. On the loop OTA at tt and nominal IBIAS the share at 141 mV is 0.9927, against an α of 0.9988.

Both forms are compared with the transistor-level filter in the design note "Proofs of the model". The describing form is the one held. The reference form stays as the reference gives it, for the Table 1 proofs below.

Proofs
------

The proofs are pytest cases in ``tests/test_model_proofs.py`` and run in ``make check``, which prints the Table 1 shift and the width of the amplitude loop. The figures of the Table 1 example, the sensitivity table and the sense of θp below are printed by ``python -m yanora.model.table1``, run at commit 2d16ba1.

Table 1 example
~~~~~~~~~~~~~~~

THD(\|Vo\|) = THD(\|Vm\|) = 0.8% gives α = √0.992 = 0.99599 and an ω0 shift of −0.401%, against the −0.4% that the text of Fig. 3 reads from Table 1. The shift is the same with τQ = 2.35. A second point (Q = 10, Q·sin θp = 0.2, THD of 1%, 0.5% and 2% at Vi, Vm and Vo) is worked by hand in the test's docstring and gives Q̃ = 12.5595, H̃max = 1.25756 and ω̃0/ω0 = 0.993617.

Table 1 sensitivities
~~~~~~~~~~~~~~~~~~~~~

The model's entries are central differences of d ln P / d THD from ``distorted`` about THD = 0.01% on every input, at Q = 10 and the θp that gives each τQ (``yanora.model.table1.sensitivity``). The test holds each entry within 2% of the table, and a zero entry within ±0.005.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Parameter
     - THD(\|Vi\|), table
     - model
     - THD(\|Vm\|), table
     - model
     - THD(\|Vo\|), table
     - model
   * - ω̃0, τQ = 1
     - 0
     - 0.000
     - −0.25
     - −0.250
     - −0.25
     - −0.250
   * - Q̃, τQ = 1
     - 0
     - 0.000
     - −0.25
     - −0.250
     - +0.25
     - +0.250
   * - H̃max, τQ = 1
     - −0.5
     - −0.500
     - 0
     - 0.000
     - +0.5
     - +0.500
   * - ω̃0, τQ = 2.35
     - 0
     - 0.000
     - −0.25
     - −0.250
     - −0.25
     - −0.250
   * - Q̃, τQ = 2.35
     - 0
     - 0.000
     - −0.5875
     - −0.588
     - +0.5875
     - +0.588
   * - H̃max, τQ = 2.35
     - −1.175
     - −0.500
     - −0.3375
     - −0.338
     - +0.8375
     - +0.838

Seventeen of the eighteen entries agree. H̃max against THD(\|Vi\|) at τQ = 2.35 does not. Table 1 prints −τQ/2, but eq. (5c) holds α(\|Vi\|) outside the enhancement term 1/(1 − ρc·γp), so its sensitivity is −1/2 at any τQ. The model follows eq. (5c), and the case stays in the test as a listed miss (a strict xfail). We read the table's entry as a misprint, because the other two H̃max entries follow eq. (5c) exactly.

Sense of θp
~~~~~~~~~~~

Q̃ from eqs. (5b) and (8) is held against the Q found on the eq. (4a) response from its peak and −3 dB points, with θp = 0.3°.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Q
     - θp
     - Q·τQ, eqs. (5b) and (8)
     - Q of the eq. (4a) response
   * - 10
     - +0.3° (lag)
     - 10.553
     - 10.552
   * - 10
     - −0.3° (lead)
     - 9.503
     - 9.503
   * - 30
     - +0.3° (lag)
     - 35.591
     - 35.590
   * - 30
     - −0.3° (lead)
     - 25.927
     - 25.928

A lag raises Q and a reversed θp lowers it, and both agree within 1%.

Jump resonance
~~~~~~~~~~~~~~

The reference gives its measured filter as "Q = 150 and τQ = 2.35". We read Q = 150 as the small-signal Q that was measured, enhancement included, so the Q of eq. (1) is 150/2.35 = 63.8 and eq. (8) gives θp = 0.515°. The reference gives no peak gain. We set gm4/gm5 = 1.85, which makes the distorted peak of the 0.28 Vrms frequency sweep put 0.80% THD on vo, the value at which the text of Fig. 3 places its −0.4% dip. THD follows eq. (9), 0.658% per Vrms. ``yanora.model.reference`` holds these values, and ``python -m yanora.model.figures`` prints the figures below (run at commit 2d16ba1) and draws the two plots.

- The amplitude loop steps the input from 10 mVrms to 1 Vrms and back in 100 steps each way at 0.989·f0, a little below f0 as in Fig. 4. Rising, the gain jumps from 7.6 dB to 12.8 dB at 0.76 Vrms. Falling, it stays on the upper branch down to 0.72 Vrms. The up and down gains differ by up to 5.92 dB (6.61 dB against 12.53 dB at 0.72 Vrms). In its last iteration no step moved \|Vo\| by more than 4·10⁻⁵ of itself.
- A second calculation finds the folds of the steady state without the sweep. With no conductance on vm, \|Vm\| follows from \|Vo\| alone, so each \|Vo\| fixes gm2, gm3 and gm5 and the input that holds it is a root in \|Vi\| alone. The folds lie at 0.717 Vrms and 0.758 Vrms (``folds`` in ``tests/test_model_sweep.py``, run at commit 2d16ba1), and the test holds the sweep to jump at the first step past each.
- Without distortion the same steps show no loop (under 0.01 dB).
- The frequency sweep at 0.28 Vrms, stepped upwards from 0.98·f0 to 1.01·f0, peaks at 0.99595·f0 where THD(\|Vo\|) reaches 0.80%. ω̃0 dips by 0.403% there, the dip of Fig. 3. The response without distortion peaks at f0.

.. figure:: model_jump.png

   The amplitude loop at 0.989·f0 (generated by ``python -m yanora.model.figures``).

.. figure:: model_sweep.png

   The frequency sweep at 0.28 Vrms against the response without distortion, and the ω̃0 shift and THD(\|Vo\|) along it (generated by ``python -m yanora.model.figures``).

With \|Vm\| close to \|Vo\| in this filter, THD(\|Vm\|) is close to THD(\|Vo\|) and the loop comes from the fall of ω̃0 alone. The reference's account of Fig. 4, in which Q̃ also rises, needs THD(\|Vo\|) well above THD(\|Vm\|), which its filter must have had.

Deliberate test bugs
~~~~~~~~~~~~~~~~~~~~

Four patches in ``tests/faults`` are deliberate test bugs. ``tests/test_model_faults.py`` applies each to a copy of the package and runs the proofs on the copy, and an unpatched copy must pass them. The failures of the first three below are from one run of each patch at commit 2d16ba1. The same patches also run against the proofs of the design note "Proofs of the model", which lists what fails there.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Patch
     - Change
     - Proofs that fail
   * - model_theta_reversed
     - e^(+jθp) on the loop term, as eq. (4a) prints it
     - both senses of θp at Q = 10 and Q = 30, the amplitude loop, the Fig. 3 dip
   * - model_theta_doubled
     - e^(−2jθp) on the loop term
     - both senses of θp at Q = 10 and Q = 30, the Fig. 3 dip
   * - model_alpha_one
     - α = 1 whatever the THD
     - the Table 1 example with and without enhancement, the second point, 12 of the 18 sensitivities, the amplitude loop, the Fig. 3 dip
   * - model_describing_one
     - a share of 1 at every amplitude in the describing form
     - the hand check on the cubic stand-ins, the loop OTA's share at 141 mV

Predictions from the transistor level
-------------------------------------

The model is fed from the OTA cells of the design note "OTA cells". The α curves of ota_loop (gm2 and gm3), ota_gain (gm4) and ota_damping (gm5) come from ``doc/data/ota_thd.csv``. Gm, θp and the loading come from ``doc/data/ota_roles.csv``, an ``.ac`` of each OTA driven as the filter drives it (gm2 on its (+) input, gm3 and gm5 on their (−) inputs, gm4 on its (+) input) with the output held at VCM. θp is the lag of the gm2·gm3 product after its inversion is removed. The study runs every corner and IBIAS from 0.8 MHz to 1.4 MHz in 0.1 MHz steps, and the prediction reads it at its own f0 by linear interpolation. Both files are written by ``make study``.

The nominal filter has C6 = 2 pF and C7 = 2 pF plus the 0.1 pF OUT load. The predictions hold 100 mVrms (141.4 mV peak) on vo at ω̃0, with \|Vm\| and \|Vi\| found from the distorted response, and give each OTA the α of its own curve at its own amplitude. Two forms are given.

- eq5 is the reference's model: ω0 = √(gm2·gm3/(C6·C7)), Q = ω0·C7/gm5 and H_max = gm4/gm5, moved by θp and the α values through ``distorted_each``.
- loaded adds what the OTA cells put on the nodes: their output conductance and the real part of their input admittance (−0.5 nS to −0.8 nS an input) on vo and vm, their output and input capacitance (about 12 fF an input) on C7 and C6, and the lags of gm4 and gm5 (6.3° to 8.5° at the predicted f0). Its figures are read on the ``responses`` curve with ``measure``.

These predictions use the reference form (α = √(1 − THD)). The proofs against the transistor level (design note "Proofs of the model") show that it undercounts the compression about six times, and there the describing form is held.

``python -m yanora.model.predict`` writes ``doc/data/model_predictions.csv``, and the table below is taken from its run at commit 6c80182. f0, Q and gain are small-signal (α = 1, θp included). f̃0, Q̃ and H̃max are at 100 mVrms on vo.

.. list-table::
   :header-rows: 1
   :widths: 9 8 9 8 12 8 10 12 8 10

   * - Corner
     - IBIAS
     - Model
     - θp (°)
     - f0 (MHz)
     - Q
     - Gain (dB)
     - f̃0 (MHz)
     - Q̃
     - H̃max (dB)
   * - tt
     - 1×
     - eq5
     - 0.104
     - 1.2348
     - 10.42
     - +0.14
     - 1.2332
     - 10.44
     - +0.14
   * - tt
     - 1×
     - loaded
     - 0.104
     - 1.2285
     - 10.35
     - +0.05
     - 1.2269
     - 10.36
     - +0.06
   * - tt
     - 0.5×
     - eq5
     - 0.342
     - 1.0149
     - 10.88
     - +0.53
     - 1.0096
     - 10.93
     - +0.54
   * - tt
     - 0.5×
     - loaded
     - 0.340
     - 1.0106
     - 10.87
     - +0.49
     - 1.0053
     - 10.92
     - +0.50
   * - slow
     - 1×
     - eq5
     - 0.163
     - 1.1402
     - 10.56
     - +0.24
     - 1.1387
     - 10.58
     - +0.24
   * - slow
     - 1×
     - loaded
     - 0.162
     - 1.1344
     - 10.47
     - +0.14
     - 1.1329
     - 10.49
     - +0.14
   * - slow
     - 0.5×
     - eq5
     - 0.390
     - 0.9187
     - 11.01
     - +0.61
     - 0.9142
     - 11.06
     - +0.63
   * - slow
     - 0.5×
     - loaded
     - 0.388
     - 0.9148
     - 10.98
     - +0.56
     - 0.9102
     - 11.02
     - +0.57
   * - fast
     - 1×
     - eq5
     - 0.037
     - 1.3357
     - 10.27
     - +0.03
     - 1.3341
     - 10.28
     - +0.03
   * - fast
     - 1×
     - loaded
     - 0.037
     - 1.3287
     - 10.19
     - −0.06
     - 1.3271
     - 10.21
     - −0.06
   * - fast
     - 0.5×
     - eq5
     - 0.282
     - 1.1232
     - 10.72
     - +0.42
     - 1.1171
     - 10.76
     - +0.43
   * - fast
     - 0.5×
     - loaded
     - 0.281
     - 1.1183
     - 10.71
     - +0.39
     - 1.1122
     - 10.75
     - +0.40

The loaded form is the one that the filter's transistor-level runs will be compared with. Its f0 sits 0.42% to 0.53% below the eq5 form's because of the node capacitance. Its Q is lower by 0.7% to 0.8% at nominal bias and by under 0.3% at half bias, and its gain by up to 0.10 dB, because the output conductance outweighs the negative input conductance and the lag of gm5. At nominal bias the distortion at 100 mVrms moves f0 by −0.12% to −0.13% and Q by +0.17%. At half bias, where THD at 141 mV rises to about 1% in the loop OTAs and 1.8% in the damping OTA, it moves f0 by −0.50% to −0.54% and Q by +0.41% to +0.42%.

Note that the nominal capacitors put f0 near 1.23 MHz at tt, above the filter's 1 MHz. The sizing search chooses C, and ``python -m yanora.model.predict --c6 PF --c7 PF --load PF`` gives the same predictions for its values. The role study covers 0.8 MHz to 1.4 MHz, so capacitors that put an f0 outside that range stop the script with an error that names the frequency.

Limits of the model
-------------------

- The THD curves come from a symmetric differential drive, while in the filter each OTA is driven on one input. The half-amplitude common-mode swing that this adds is not in α.
- α counts every harmonic as lost fundamental. In the gain and damping OTAs most of the THD at 141 mV is HD2 (0.49% of 0.58% at tt and nominal bias).
- The model has no distortion from the output swing (the reference's first extension) and no harmonics fed back through the loop (its first limitation).
- Role figures between the 0.1 MHz steps are linear interpolations.

Pending
-------

The rows yanora:model:thd_curve, yanora:model:excess_phase, yanora:model:nonlinear and yanora:proof:table1_shift are met and off signoff/pending. yanora:proof:tau_q and yanora:proof:hysteresis stay, because they compare the model with the transistor-level filter, which is not built yet.
