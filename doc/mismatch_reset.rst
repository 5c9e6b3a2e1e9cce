Mismatch across alterparam and reset
====================================

The ``tune`` bench will search IBIAS by ``alterparam`` and ``reset``, and ``reset`` reads the deck again. This study asks whether a mismatch sample survives that re-read, so that a trim search under mismatch measures one chip at every step.

The deck ``benches/study/mismatch_reset.sp`` reads the output current of mirror_simple_medium at a 10 µA input, after ``alterparam`` to 12 µA and ``reset``, and again after setting 10 µA back and resetting. It was run on the schematic in ``cells/`` at tt, 3.3 V and 27 °C, in two ways:

- ``signoff sim CONFIG study --schematic --samples 2 --corner tt``, with a scratch configuration outside the project that lists only mirror_simple_medium and this deck. signoff wrote ``.option seed=1`` and ``.option seed=2`` into the two samples.
- ``yanora.sim.run`` with the kit's ``mos_tt_mismatch`` models, with and without ``.option seed``.

Results
-------

Output current in µA.

.. list-table::
   :header-rows: 1

   * - Run
     - First
     - After 12 µA and reset
     - Back at 10 µA and reset
   * - signoff, sample 1
     - 10.171295284
     - 12.186285830
     - 10.171295284
   * - signoff, sample 2
     - 10.119285871
     - 12.128150958
     - 10.119285871
   * - plain ngspice, no mismatch
     - 10.128758280
     - 12.138293918
     - 10.128758280
   * - plain ngspice, seed 1 (two runs, equal)
     - 10.171295284
     - 12.186285830
     - 10.171295284
   * - plain ngspice, seed 2
     - 10.119285871
     - 12.128150958
     - 10.119285871
   * - plain ngspice, no seed, first run
     - 10.036112994
     - 12.098850526
     - 10.181819546
   * - plain ngspice, no seed, second run
     - 10.057464677
     - 12.091787827
     - 10.090015856

Findings
--------

- ``alterparam`` takes effect only after ``reset``, and ``reset`` reads the deck again.
- Under a fixed ``.option seed`` the re-read draws the same mismatch, so the first and last currents agree to every printed digit. The two signoff samples differ from each other, so the mismatch is drawn, and they equal the plain runs with seeds 1 and 2.
- Without a seed, every ``reset`` draws a new chip, and the first and last currents differ by up to 1.5%.

signoff therefore keeps one chip through a trim search. Our own Monte Carlo runs, in the sizing search and the studies, must set ``.option seed`` for each sample in the same way.
