Layout builds
=============

Every layout is drawn by ``klayout -zz -r yanora/layout/build.py`` with ``KLAYOUT_PATH`` on the kit's klayout folder, so that the kit's autorun registers the SG13_dev PCells before the builder starts. ``make layouts`` builds every record into ``build/gds`` (``CELLS=a,b`` builds only those), and each signoff fault that changes the layout code rebuilds its one cell in the same way.

Temp folders
------------

On start-up the kit's SG13_dev autorun writes each PCell module that it preprocesses to one fixed file in the temp folder (``tempfile.gettempdir()``, the module's name with ``_pre.py``), imports it and deletes it. Two KLayout runs that start together and share a temp folder race on that file. The run that loses stops inside the autorun, SG13_dev then holds no PCell, and the build fails with ``the kit library SG13_dev has no PCell nmosHV``. signoff's faults check starts the fault builds side by side, and it sets TMPDIR to ``/tmp`` for every command that it starts.

Every KLayout command of the project therefore makes a temp folder of its own inside its run folder and sets TMPDIR to it:

.. list-table::
   :header-rows: 1

   * - Command
     - Temp folder
   * - ``make layouts``
     - ``build/tmp/layouts``
   * - build of the fault guard_ring_deleted
     - ``build/tmp/guard_ring_deleted``
   * - build of the fault dummy_row_deleted
     - ``build/tmp/dummy_row_deleted``
   * - the layout builds and the kit deck runs of pytest (``run_klayout`` in ``tests/conftest.py``, ``kit_deck`` in ``tests/test_rules.py``)
     - ``.tmp`` inside the test's own folder

Python's ``tempfile`` passes over a TMPDIR that does not exist and falls back to the system temp folder without a word, so the folder is made on the same command line before KLayout starts. The kit itself is not changed.

``tests/test_temp_folders.py`` holds this in two ways:

- Each KLayout command on a Makefile recipe line or in a build or command of ``signoff/*.toml`` must set TMPDIR, in its own environment, to a folder under the run's ``build/`` that the same line makes first and that no other command uses. Its cases include a shared folder, a missing TMPDIR, a second KLayout command on the line without one, TMPDIR on ``/tmp``, a folder outside ``build/`` and a folder that is not made, each of which must fail.
- A folder stands in for the system temp folder, with a folder in place of every file that the autorun writes there, so that any run that writes there loses its PCells. ``make layouts CELLS=pair_interdigitated_small`` and each fault build of ``signoff/*.toml`` must pass with it as TMPDIR and leave it as it was. The same commands with the system temp folder in place of their own, as they stood before, must fail with ``has no PCell``. This does not depend on two runs meeting by chance.

Race study
----------

``make klayout-race`` runs ``benches/study/klayout_race.sh``, outside CI. It starts eight builds of pair_interdigitated_small at once, five rounds, first each with a temp folder of its own and then all with the temp folder of the environment, as the commands did before. We ran it three times on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Temp folder
     - Failed builds
   * - one a build
     - 0 of 40, 0 of 40, 0 of 40
   * - shared
     - 10 of 40, 8 of 40, 12 of 40

Each of the 22 failed builds whose logs we read (the first and the third run) stopped with ``the kit library SG13_dev has no PCell nmosHV``. ``klayout -b``, which signoff's DRC and LVS and the kit's ``run_drc.py`` use, skips the autorun, and a script run under it found no SG13_dev library at all, so those runs do not race. The kit deck runs of pytest get a temp folder of their own all the same.
