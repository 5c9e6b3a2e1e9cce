# Yanora

Yanora is a Python library of IHP SG13G2 3.3 V layout primitives, and an area-minimised OTA-C bandpass filter (1 MHz, Q = 10, 0 dB, tuned by its tail current) built from them. It is small gm-C IP for a mixed-signal chip beside a 3.3 V sensor interface.

Each primitive is a function of a sizing record in `design/`. The same record draws the layout (through the kit's SG13_dev PCells in KLayout) and writes the schematic subcircuit in `cells/`. Only the kit devices `sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim` and `rppd` are used.

## What is built

| Kind | Sizes | Pins |
|---|---|---|
| rppd_segment | small, medium, large | a, b, VSS |
| ring_psub | small, medium, large | VSS |
| ring_nwell | small, medium, large | VDD |
| mirror_simple (NMOS) | small, medium, large | iin, iout, VSS |
| mirror_simple_pmos | small, medium, large | iin, iout, VDD |
| mirror_cascoded (PMOS) | small, medium, large | iin, iout, vcas, VDD |
| pair_interdigitated (NMOS) | small, medium, large | da, db, ga, gb, sa, sb, VSS |
| pair_common_centroid (NMOS) | small, medium, large | da, db, ga, gb, sa, sb, VSS |
| cap_array (MIM, A and B) | small, medium, large | a, b, c |
| cap_array_strip (MIM, A and B, dummy strips) | small, medium, large | a, b, c |

The OTA cells are built from these primitives at transistor level and held on their schematics to the design's budgets in `signoff/ota.toml` (doc/ota.rst).

| Cell | Role | Pins |
|---|---|---|
| ota_loop | gm2 and gm3 | inp, inn, out, vtail, vcasn, vcasp, VDD, VSS |
| ota_gain | gm4 | as ota_loop |
| ota_damping | gm5 | as ota_loop |
| ota_bias | IBIAS (1.5 µA nominal) into the tail and cascode biases | ibias, vcm, vcasn, vcasp, VDD, VSS |

The filter itself is built on its schematic from these cells and two MIM arrays, and held to every row of the specification in `signoff/bandpass.toml` at three corners and under mismatch (doc/bandpass.rst).

| Cell | Pins |
|---|---|
| bandpass | IN, OUT, VCM, IBIAS, VDD, VSS |

Its benches (`ac`, `tune`, `thd`, `op`, `noise`, `vcm`) share two ngspice control scripts, `benches/peak.ngs` (the peak search) and `benches/trim.ngs` (the IBIAS search for 1.0 MHz).

The pairs have split sources, because the OTA puts its degeneration resistor between sa and sb. mirror_cascoded is a wide-swing cascode whose cascode gates take the bias on vcas, and iin is both its input and the gate of its mirror devices. cap_array holds two matched MIM capacitors whose top plates are a and b and whose shared bottom plate is c, inside a ring of dummy units, and cap_array_strip is the same array inside a ring of narrow dummy strips, which the filter's C6 and C7 take. The OTA layouts and the filter layout are not drawn yet. `signoff/pending` lists every row, cell and fault of the specification that is still open.

Three own checks stand beside signoff, each run as `python3 -m yanora.checks.NAME`:

| Check | Judges | Run by |
|---|---|---|
| structure | end dummies and the dummy rows of common-centroid arrays, of MOS islands and MIM units alike, and a closed ring of its substrate type around every MOS | pytest on every primitive, and the signoff faults guard_ring_deleted, dummy_row_deleted and dummy_strip_deleted |
| rules | LU.b (N+ Activ to a pSD tie, at most 20 µm) and the spaces beside wide lines on Metal1 to Metal5 and TopMetal2 | `make rules`, a step of `make check`, on every built layout |
| ring | a lone tie ring is one closed, tied and labelled loop | pytest on every ring |

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, rule values, layers, device models |
| KLayout (`klayout`) | drawing the layouts (`klayout -zz -r`) |
| ngspice | benches and characterisation |
| Magic and Netgen | extraction and LVS, run by signoff |
| OpenVAF | the Verilog-A view (later) |
| `signoff` | the project's sign-off tool |
| Python 3.11 with numpy, scipy, optuna, spicelib, klayout, matplotlib and pytest | netlists, own checks, the nonlinear model and its plots, tests |

`signoff` is the sign-off tool that the project needs. It judges what we build: DRC, LVS and extraction of every cell, the specification's rows over corners and mismatch after extraction, the committed views and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

    make          # sets up .venv on first use, builds every layout and netlist, and runs the three signoff configurations (primitives, ota, bandpass)
    make check    # the test command: make, then the own rule measurements and pytest, then prints signoff/pending

These two commands are all that a new user runs. On first use `make` creates `.venv` with `python3 -m venv` and installs the project into it with `pip install -e ".[test]"`, which fetches the Python packages from PyPI. It installs again whenever `pyproject.toml` is newer than `.venv/installed.stamp`. Every Python step then runs in `.venv`, while the layouts are drawn by KLayout's own Python.

Both need `PDK_ROOT` set and `python3` (3.11 or newer) on the path. The Makefile sets `PDK=ihp-sg13g2` and `KLAYOUT_PATH` for the kit. `make check` is what CI runs.

`make study` runs the OTA studies outside CI: the THD curves of the OTA cells over amplitude, corner and IBIAS (`doc/data/ota_thd.csv`), the loop OTA's Gm, spread, reach, excess phase and output conductance against the length of its degeneration resistor (`doc/data/ota_tradeoff.csv`), and the Gm, excess phase and admittances of each OTA in its filter role over corner, IBIAS and frequency (`doc/data/ota_roles.csv`). `JOBS` ngspice runs go at once (2 by default), one thread each, and took about 4 minutes in all on 2 cores. From these files it then writes the nonlinear model's predictions for the nominal filter (`doc/data/model_predictions.csv`) and draws the model's amplitude loop and frequency sweep (`doc/model_jump.png`, `doc/model_sweep.png`). Last it draws 60 mismatch samples of two loop OTAs on one bias cell and prints the part of their Gm that they share (`yanora.study.loop_mismatch`). Then it writes the transistor-level data of the model's proofs: the `.ac` fits of the filter and of its Q = 30 study copy (`doc/data/tau_q_ac.csv`, `doc/data/q30_roles.csv`), the stepped frequency sweeps at 30, 100 and 150 mVrms (`doc/data/large_signal.csv`) and the stepped amplitude sweeps at 0.97·f0 (`doc/data/hysteresis.csv`), and runs the τQ, hysteresis and frequency-shift proofs of both forms of the model on them (`yanora.model.proofs`, design note "Proofs of the model"). The τQ study took 131 s and the large-signal study 33.5 minutes on 2 cores, and the hysteresis study 30.9 minutes on 2 cores (a second run with 4 jobs on 4 cores, 31.7 minutes, gave the same steps within 5·10⁻⁶ dB).

`yanora.model` is the nonlinear model of the reference paper, "Impact of OTA Nonlinearities on the Performance of Continuous-Time OTA-C Bandpass Filters" (Hiser and Geiger), with its Table 1 proof, jump resonance and the predictions from the OTA cells (design note "Nonlinear model"), in the reference's form and in a describing-function form. Its proofs, and the short forms of its proofs against the transistor-level filter, run in `make check`.

`python -m yanora.layout.area FILE` prints the bounding-box area of every primitive as the layout builder draws it, for an OTA design (`design/ota.toml`: each cell's parts and their sum) or the filter (`design/bandpass.toml`: each OTA role's parts, C6, C7 and the sums; `--dummy unit` or `--dummy strip` sets both capacitors' dummy ring). In Python, `yanora.layout.area(record)` gives one record's area in µm², drawn once a session for each set of fields (design note "Layout primitives", Areas for the sizing search).

The Makefile's KLayout command and each fault build make a temp folder of their own under `build/tmp` and set TMPDIR to it, and so do the tests in their own folders, because the kit's SG13_dev autorun writes to one fixed file in the temp folder and KLayout runs that share it race (Layout builds, Temp folders). `make klayout-race`, outside CI, counts the failed builds with and without that folder.

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | sizing records (TOML) |
| yanora/ | the package: kit lookup, records, netlist writer, layout (under KLayout), simulation runner, own checks, studies, nonlinear model |
| cells/ | schematic subcircuits, generated by `yanora.netlist` |
| benches/ | ngspice decks for signoff and for studies |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | pytest, with own inputs in cases/ |
| doc/ | design notes, the design review table, and the studies' generated data in data/ |
