Layout primitives
=================

Every primitive is drawn from its record in ``design/primitives.toml`` by the layout builder, and the netlist writer turns the same record into the subcircuit in ``cells/``. Each kind is built at three sizes. MOS devices are SG13_dev ``nmosHV`` and ``pmosHV`` PCells, one PCell an island, and every island is an even number of fingers that begins and ends on a source. A dummy is an island whose gate and both diffusions are tied to the rail of its ring, so that LVS drops it.

Cells
-----

Areas are the ``area_um2`` figures of ``signoff run signoff/primitives.toml`` at commit ab65e53. W and L are given a side, as the total of every island.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins
     - Islands
     - W/L a side (µm)
     - Outline (µm)
     - Area (µm²)
   * - pair_interdigitated_small
     - da, db, ga, gb, sa, sb, VSS
     - DABD
     - 2/0.5
     - 10.9 × 5.7
     - 62
   * - pair_interdigitated_medium
     - da, db, ga, gb, sa, sb, VSS
     - DABBAD
     - 4/1
     - 21.5 × 5.7
     - 123
   * - pair_interdigitated_large
     - da, db, ga, gb, sa, sb, VSS
     - DABBAD
     - 16/2
     - 33.5 × 8.7
     - 292
   * - pair_common_centroid_small
     - da, db, ga, gb, sa, sb, VSS
     - ABBA over BAAB
     - 4/0.5
     - 15.5 × 11.9
     - 184
   * - pair_common_centroid_medium
     - da, db, ga, gb, sa, sb, VSS
     - ABBA over BAAB
     - 16/2.5
     - 39.5 × 17.9
     - 707
   * - pair_common_centroid_large
     - da, db, ga, gb, sa, sb, VSS
     - ABBA over BAAB
     - 32/2
     - 33.5 × 25.9
     - 867
   * - mirror_simple_small
     - iin, iout, VSS
     - DABD
     - 2/1
     - 12.2 × 4.4
     - 53
   * - mirror_simple_medium
     - iin, iout, VSS
     - DABD over DBAD
     - 8/4
     - 30.2 × 10.1
     - 303
   * - mirror_simple_large
     - iin, iout, VSS
     - DBABD over DBABD
     - 32/4, output 64/4
     - 39.4 × 22.1
     - 870
   * - mirror_simple_pmos_small
     - iin, iout, VDD
     - DAD over DBD
     - 2/2
     - 13.7 × 8.4
     - 115
   * - mirror_simple_pmos_medium
     - iin, iout, VDD
     - DABD over DBAD
     - 8/4
     - 31.0 × 10.4
     - 321
   * - mirror_simple_pmos_large
     - iin, iout, VDD
     - DBD over DAD over DBD
     - 8/4, output 16/4
     - 21.7 × 21.2
     - 460
   * - mirror_cascoded_small
     - iin, iout, vcas, VDD
     - DABD in both rows
     - 2/0.5, cascode 2/0.5
     - 11.7 × 9.2
     - 108
   * - mirror_cascoded_medium
     - iin, iout, vcas, VDD
     - DABBAD in both rows
     - 4/1, cascode 4/0.5
     - 22.3 × 9.2
     - 205
   * - mirror_cascoded_large
     - iin, iout, vcas, VDD
     - DABBAD in both rows
     - 16/2, cascode 16/1
     - 34.3 × 15.2
     - 521
   * - ring_nwell_small, medium, large
     - VDD
     - none
     - none
     - inner box 5 × 5, 20 × 12, 60 × 40
     - 41, 288, 2546

The common-centroid pairs have a full dummy row above and below the two matched rows and a dummy column at both ends of each matched row. Rows of the simple mirrors are listed bottom first.

Simple mirror
-------------

mirror_simple folds its islands into rows, so that its outline stays within 3:1. The record's ``fold`` cuts the one long row of A and B islands, centred as before, into that many equal rows, each between two end dummies, and a rung of the tie ring runs between each two rows. The rung is tie Activ, so the structure check takes the rows as rows of their own, each with its end dummies, and asks for no dummy rows. Where the long row reads the same backwards (ABBA, BABBAB, BAB), the rows turned by 180° read the same and A and B share their centre in x and y. Each row has its own iin and iout tracks on Metal2, its sources run down to the ring or rung below it, and Metal3 straps over the end dummies join the rows' tracks (iin at the left end, iout at the right). The bottom row's tracks carry the pins. With ``dummy = "finger"`` each end dummy is one finger of the devices' W and L, still tied to the rail, in place of a whole island.

We chose each fold from builds of about 400 variants and kept the one of least area within 3:1, with each side's W and L unchanged.

.. list-table::
   :header-rows: 1

   * - Cell
     - One row, at commit de65866 (µm, µm², ratio)
     - Folded (µm, µm², ratio)
     - Choice
   * - mirror_simple_small
     - 14.9 × 4.4, 65.0, 3.42
     - 12.2 × 4.4, 53.0, 2.79
     - one row with one-finger dummies (two rows took 72 µm²)
   * - mirror_simple_medium
     - 57.5 × 5.4, 307.9, 10.7
     - 30.2 × 10.1, 303.3, 3.00
     - two rows, DABD over DBAD
   * - mirror_simple_large
     - 146.1 × 7.4, 1075.1, 19.9
     - 39.4 × 22.1, 869.6, 1.79
     - fingers of 8 µm by 2 in place of 4 µm by 4, two rows
   * - mirror_simple_pmos_small
     - 23.7 × 4.6, 108.7, 5.18
     - 13.7 × 8.4, 114.8, 1.63
     - a row for each side, as one row is 4.1:1 even with one-finger dummies
   * - mirror_simple_pmos_medium
     - 58.3 × 5.6, 325.1, 10.4
     - 31.0 × 10.4, 321.5, 2.98
     - two rows, DABD over DBAD
   * - mirror_simple_pmos_large
     - 49.0 × 7.6, 371.4, 6.46
     - 21.7 × 21.2, 459.6, 1.02
     - B over A over B, as three islands make no two equal rows and one row is 5.3:1

Two cells grow, because 3:1 cannot be reached in one row. The large NMOS mirror now has fingers of 8 µm (``ng=2`` an island in ``cells/``), with the same W a side. A row for each side of the NMOS medium mirror would take 3% less area than DABD over DBAD, and we kept the common centroid.

The medium mirror's copy error is the same before and after the fold: 1.288%, 0.885% and 1.788% at tt, slow and fast on the extracted netlist, from ``signoff run signoff/primitives.toml`` at commit de65866 and at commit ab65e53. The bench is an operating point on a netlist with wiring capacitance only, and the devices did not change. With wire resistance extracted as well (``parasitics = "rc"`` in a scratch configuration) it read 1.299%, 0.895% and 1.801% before and 1.294%, 0.891% and 1.796% after.

Split-source pairs
------------------

The OTA puts its degeneration resistor between the two sources, so A and B share no diffusion and have separate source pins. Gate and drain tracks (da, ga, gb, db) run on Metal2 above each matched row and the source tracks (sa, sb) below it. Every gate and drain wire runs up to the outermost track and every source wire down to the outermost one, with a via only on its own track, so A and B cross the same tracks.

The common-centroid pair is drawn as an upper half, turned by 180° to give the lower half. Because an ABBA row reads the same in both directions, the turn with A and B exchanged gives the same layout back, and six Metal3 straps at the centre join the halves' tracks. In the extracted netlists of the signoff run every coupling of an A net equals that of its B twin at all three sizes. The sa to sb coupling (27.7 fF in the medium pair) lies across the degeneration resistor, and with the 62.6 kΩ of rppd_segment_medium (an ngspice operating point of its schematic at tt) its zero sits near 92 MHz, far above the filter's band.

The medium common-centroid pair is the one that the ``pair`` bench measures, and it has 40 µm² of gate a side so that the offset sigma stays under the 2 mV of the pair_offset row. With 4 µm² a side the sigma was 4.9 mV in ``signoff sim signoff/primitives.toml pair --schematic --samples 30``.

Cascoded mirror
---------------

mirror_cascoded is a wide-swing PMOS cascode. The mirror row sits on VDD with its gates on iin, and the cascode row above it takes its gates from vcas, so iin is both the input drain and the mirror gate. Both rows share one n-well tie ring, which ties every bulk to VDD. The block that uses the mirror supplies vcas, and it must keep both the mirror and the cascode devices saturated.

The ``mirror`` bench biases vcas from a diode-connected ``sg13_hv_pmos`` (1 µm/2 µm) fed by the nominal 5 µA, so that vcas follows the threshold over process and temperature. In ngspice runs of the bench on the schematic every device of the mirror sat at least 0.19 V above its Vdsat at all three corners.

A record may also carry ``divide``, the input islands for each output island, which gives the 1:divide outputs of the symmetrical OTAs. With divide above 1 the ratio must be 1 and islands a multiple of divide, and the output device gets islands/divide islands, spread among the input islands along both rows. The primitive records leave divide at 1. The ota_gain load of ``design/ota.toml`` (ten input islands and one output island) is drawn by the same builder in ``tests/test_ota_records.py``, where the structure check passes and the drains of each row fall into groups of ten and one. No LVS has been run on it.

Simple PMOS mirror
------------------

mirror_simple_pmos is the simple mirror on VDD. It is the record and the drawing of the NMOS mirror_simple with ``polarity = "p"``, and the loader refuses a record of either kind that carries the other polarity. One pSD box covers each row of ``pmosHV`` islands, and the rows sit inside an n-well tie ring with its rungs, which ties every bulk to VDD. The dummies are tied to VDD, so LVS drops them.

We sized the three mirrors for the bias cell of an OTA with 2.5 µA a side, whose copies follow IBIAS from 0.25 to 4 times nominal.

- The medium mirror (8/4 a side) carries 2.5 µA at about the gm/Id of the NMOS medium at its 10 µA, 6.3 against 5.8 per volt in an ngspice operating point of the two devices at tt, from a deck outside the project. Its 4 µm channel keeps the random copy error low and the systematic error small with the output at vdd/2.
- The small mirror (2/2 a side) is for a branch that needs little accuracy.
- The large mirror copies 2.5 µA into 5 µA, one whole tail. Its input device has the medium's W/L, so the two can share one gate line.

We ran the copy error of the medium mirror once by hand, on the netlist from ``signoff extract signoff/primitives.toml mirror_simple_pmos_medium``. An ngspice operating point at tt (3.3 V, 27 °C), from a deck outside the project, fed 2.5 µA into iin and held iout at vdd/2. The output read 2.5051 µA, a copy error of +0.20%, with 0.945 V across the input diode. The schematic in ``cells/`` gave the same figures in the same deck. No bench or spec row holds this error, and the simple_copy row below measures the NMOS medium mirror only.

Resistor segment
----------------

rppd_segment is a row of ``rppd`` stripes joined in series by Metal1 at alternate ends, with a dummy stripe on each side, inside a p-substrate tie ring. The ``resistor`` bench puts two rppd_segment_medium cells between vdd/2 and ground, each returning through its own 0 V source, and prints the ratio error of the first resistance over the second in percent.

The medium segment has twelve stripes of 0.5 µm by 10 µm, 62.6 kΩ at tt. With six stripes the sigma of the ratio error was 0.55% in ``signoff sim signoff/primitives.toml resistor --schematic --samples 30``, over the 0.5% of the resistor_match row, and with twelve it is 0.35% on the schematic and 0.348% on the extraction. The sigma falls roughly as one over the square root of the total stripe area, as the kit's mismatch model gives it. The pair bench's degeneration doubled with it, which took the pair's Gm from 22.2 µS to 15.5 µS.

MIM capacitor array
-------------------

cap_array holds two capacitors, A and B, built from SG13_dev ``cmim`` units (model ``cap_cmim``). Every unit sits on one Metal5 plate, which is the shared bottom plate c, and the top plates a and b are on TopMetal1. Each column of the matched rows belongs to one side, in the order ABBABAAB, with four units of each side in a row. A dummy row above and below and a dummy column at both ends close a ring of dummy units around them. Each column spans every matched row, so both sides share their centre in y, and the column order puts both centres on the middle column line in x.

cap_array_strip is the same array with a ring of cmim strips in place of the dummy units. The record's ``dummy`` field chooses the ring (``unit`` or ``strip``), and each kind holds it to its own value. A strip is a ``cmim`` PCell 2.40 µm wide. The strips above and below lie beyond the buses and span the ring from end to end, and the strip at each end of the matched rows spans their height 1.73 µm from the outer units. Every strip has its top plate on c through TopVia1 on its outer side, as a dummy unit has, so LVS drops it.

The kit's MIM mismatch depends on area alone, and a dummy only has to give the outer units the same edge as the inner ones, so a strip does the work of a dummy unit in a fraction of its area. The record refuses a strip narrower than 2.40 µm or nearer than 1.73 µm to the units. At 2.395 µm the PCell draws one Vmim column and a TopMetal1 plate 1.26 µm wide, and the strip array failed TM1.a in a scratch DRC (``signoff run`` with ``--only drc`` on a configuration that listed the scratch cells). At 1.70 µm the plates of a strip and an outer unit lie 1.61 µm apart in the small array and the same run failed TM1.b twice, where 1.73 µm passed. The builder widens the space beyond the record's where the PCell's plates overhang their MIM by more than 0.03 µm. It refuses a strip above the cmim PCell's 8 pF, which binds before the area rule MIM.g and would need a strip about 2,170 µm long.

The top plates of a column are joined by one TopMetal1 strip. A's columns rise to the a bus above the matched rows and B's drop to the b bus below them. The column order read backwards with A and B exchanged is the same order, so the layout turned by 180° is the same layout with a and b exchanged, and each unit of A has the same wire as its twin in B. The dummies' top plates are joined on TopMetal1 in four groups, the two dummy rows and the two dummy columns, and reach c through TopVia1 on the outer side of the ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins
     - Unit (µm)
     - Units a side
     - Matched rows
     - C a side (fF)
     - Outline (µm)
     - Area (µm²)
     - fF/µm²
     - wiring_fF
   * - cap_array_small
     - a, b, c
     - 5 × 5
     - 8
     - 2
     - 306.4
     - 69.1 × 34.5
     - 2388
     - 0.257
     - 87.6
   * - cap_array_medium
     - a, b, c
     - 7.5 × 7.5
     - 12
     - 3
     - 1026.9
     - 94.3 × 52.7
     - 4969
     - 0.413
     - 145.6
   * - cap_array_large
     - a, b, c
     - 7.5 × 7.5
     - 24
     - 6
     - 2053.8
     - 94.3 × 77.0
     - 7261
     - 0.566
     - 199.6
   * - cap_array_strip_small
     - a, b, c
     - 5 × 5
     - 8
     - 2
     - 306.4
     - 64.0 × 29.5
     - 1889
     - 0.324
     - 79.6
   * - cap_array_strip_medium
     - a, b, c
     - 7.5 × 7.5
     - 12
     - 3
     - 1026.9
     - 84.2 × 42.6
     - 3586
     - 0.573
     - 126.8
   * - cap_array_strip_large
     - a, b, c
     - 7.5 × 7.5
     - 24
     - 6
     - 2053.8
     - 84.2 × 66.9
     - 5632
     - 0.729
     - 179.1

The capacitance is the kit's 1.5 fF/µm² over the MIM area and 0.04 fF/µm along its edge, as the schematic gives it at tt. The density is both sides' capacitance over the outline. Areas and wiring_fF are the figures of ``signoff run signoff/primitives.toml`` (commit ab65e53), in which all six arrays passed DRC, LVS and extraction. The large array holds 2.05 pF a side, above the 2 pF at which the filter's C6 and C7 start. The strips take the large array from 0.566 to 0.729 fF/µm², and the small one, whose ring is a larger share of its outline, from 0.257 to 0.324 fF/µm².

The record refuses a unit side below 2.40 µm. The kit's ``cmim`` PCell sizes its TopMetal1 plate by the Vmim columns that fit at a pitch of TV1_a plus 0.84 µm, a figure of the PCell's own, so a side below 2.40 µm gets one column and a plate 1.26 µm wide, which breaks TM1.a (1.64 µm). From 2.40 µm it gets two columns and 2.52 µm. ``records.top_metal_width`` follows the PCell from the kit's rule values, and ``test_cap_unit_top_metal_width_matches_the_kit_pcell`` draws the PCell in KLayout at 2.395, 2.40, 5.0 and 7.5 µm and compares its plate with that width within 1 nm. ``test_cap_array_limits`` refuses 2.395 µm and takes 2.40 µm. We built cap arrays of 2.40 µm units with 8 and 24 units a side by a scratch script and ran the kit's ``run_drc.py`` on them. They broke only the density rules (M1.j to M4.j, M5.k, TM2.c, AFil.g and GFil.g) that cap_array_small breaks in the same run, which signoff's drc passes.

signoff's lvs drops each dummy, whose plates are both on c, as a shorted device, and compares the merged area of each side (675 µm² a side in the medium array). A dummy whose top plate floats, or which lies on a, fails it. We tried both on altered copies of the medium layout, with a scratch configuration that lists only that cell. The extracted netlists keep the dummies as shorted capacitors, which carry no current.

From ``signoff extract signoff/primitives.toml`` on the six arrays, the wiring couples a and b alike, and the substrate node of the extraction is the untied one that signoff ties to ground. The strip arrays' figures come from the same command on a scratch configuration that listed only them, with the layouts of this change.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - small
     - medium
     - large
   * - a to c, and b to c
     - 24.5
     - 37.9
     - 50.2
   * - a to substrate, and b to substrate
     - 0.61
     - 0.61
     - 0.61
   * - a to b
     - 7.7
     - 14.7
     - 24.6
   * - c to substrate
     - 29.8
     - 53.8
     - 73.3

.. list-table::
   :header-rows: 1

   * - Coupling in cap_array_strip (fF)
     - small
     - medium
     - large
   * - a to c, and b to c
     - 22.9
     - 34.8
     - 47.1
   * - a to substrate, and b to substrate
     - 0.62
     - 0.62
     - 0.62
   * - a to b
     - 7.6
     - 14.6
     - 24.6
   * - c to substrate
     - 24.9
     - 41.3
     - 59.1

With the strips the a to c coupling falls by 6% to 8%, and c to substrate by 16% to 23% with the smaller Metal5 plate. The a to b coupling stays within 0.1 fF.

The ``caparray`` bench drives c at 1 MHz and holds both top plates at vdd/2, so each source carries its own side's current to c alone, and it prints (CA/CB − 1) × 100. The a to b coupling carries no current there.

Results
-------

From ``signoff run signoff/primitives.toml``, on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - cascode_copy (%)
     - −1 to 1
     - 0.016
     - 0.013
     - 0.018
   * - simple_copy (%, stretch, NMOS mirror_simple_medium)
     - −5 to 5
     - 1.29
     - 0.88
     - 1.79
   * - pair_offset (mV sigma, 30 samples, stretch)
     - at most 2
     - 1.32
     - not run
     - not run
   * - cap_match (% sigma, 30 samples, stretch)
     - at most 0.1
     - 0.056
     - not run
     - not run
   * - resistor_match (% sigma, 30 samples, stretch)
     - at most 0.5
     - 0.348
     - not run
     - not run

The cap_match figure comes from ``signoff sim signoff/primitives.toml caparray --samples 30`` at tt, on the extracted cap_array_medium, where the 30 samples of the ratio error lay between −0.130% and 0.091%. Without mismatch the ratio error is 0 on both the schematic and the extraction, where CA and CB are both 1064.8 fF (``signoff sim signoff/primitives.toml caparray --samples 0``).

The pair bench also prints the pair's Gm with the degeneration resistor rppd_segment_medium between sa and sb and 2.5 µA in each tail half. It read 15.5 µS to 15.6 µS over the 30 schematic samples of ``signoff sim signoff/primitives.toml pair --schematic --samples 30``, with the twelve-stripe medium segment.

Areas for the sizing search
---------------------------

The sizing search minimises the summed bounding-box area of every primitive instance in the filter. ``yanora.layout.area(record)`` gives that area for one primitive record, in µm², as the layout builder draws it. It draws the record in a KLayout run of its own (``yanora/layout/measure.py`` under ``klayout -zz``, with a temp folder of its own) and keeps the outline for the rest of the session under the record's class and every field but its name, so a record is drawn once a session for each set of fields. ``yanora.layout.area.outlines`` draws many records in one run, which takes about 4 s however many records it holds. A record that fails its own check or that the builder cannot draw fails with the record's name and the reason, and so does a missing KLayout, a crash, a time-out or an output line that does not parse.

On the 30 cells of ``design/primitives.toml`` the function's areas equal the ``area_um2`` figures of ``signoff run signoff/primitives.toml`` at commit ab65e53 to the last digit, and ``tests/test_layout_area.py`` holds one cell of each kind to them within 1%. ring_psub_medium is also held to a hand calculation from the ring's rules (21.320 × 13.320 µm).

``python -m yanora.layout.area design/ota.toml`` prints each OTA cell's parts and their sum, and ``python -m yanora.layout.area design/bandpass.toml`` prints the filter's parts, with gm2 and gm3 each counting one ota_loop. ``--dummy unit`` or ``--dummy strip`` draws both capacitors with the other dummy ring. These are the sums at commit 8ef2b59.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
   * - ota_loop (pair, degeneration, tail, cascode, load)
     - 1,422.2
   * - ota_gain (the same and a sink)
     - 2,533.3
   * - ota_damping
     - 2,528.6
   * - ota_bias (reference, feed, replica, replica_tail, level, copy, diode)
     - 1,525.1
   * - the four OTA cells
     - 8,009.2
   * - the filter's OTAs (ota_loop twice)
     - 9,431.4
   * - C6 and C7, cap_array_strip, 16 units a side of 7.15 µm, 2.49 pF each
     - 2 × 3,698.0 (75.0 × 49.3 µm, 0.673 fF/µm²)
   * - C6 and C7, cap_array, the same units in a ring of dummy units
     - 2 × 4,698.3 (82.6 × 56.9 µm, 0.530 fF/µm²)
   * - the filter with strips
     - 16,827.4
   * - the filter with dummy units
     - 18,828.1

The objective has a blind spot in each direction. With C6 and C7 placed over the OTAs, as the layout conventions of the Yanora architecture allow, the sum still charges the search for the OTA area under the arrays, which the filter does not pay. Here the filter's OTAs take 9,431 µm² and its arrays 7,396 µm², so a floorplan with the arrays over the OTAs could take little more than the larger of the two, where the sum gives 16,827 µm². The search may then trade capacitor area against OTA area at a rate that the floorplan does not show. The sum also leaves out the wiring and the spaces between the parts, which the placed outline pays. For this reason the sizing search is to report the placed outline of its best trial beside the sum.

Structure check
---------------

The structure check, ``python3 -m yanora.checks.structure GDS CELL``, judges the dummies and rings of every MOS device, and the dummies of every MIM array, in a cell from the GDS alone. It flattens the cell, takes every GatPoly over Activ as a gate and every MIM shape as a capacitor unit, and joins diffusion, GatPoly, Cont, Metal1 to Metal5, Via1 to Via4, TopVia1, TopMetal1, Vmim and MIM into nets with KLayout's netlist extractor. A gate inside NWell is a PMOS and any other gate an NMOS. Its rules are these:

- An island is one piece of Activ that holds gates. A dummy is an island whose gates and diffusions all sit on one net.
- A row is the islands of equal Activ bottom and top, side by side along x. Activ between two islands, such as a ring, ends the row. A row with any island that is no dummy is a matched row, and it must begin and end with a dummy (``end dummy missing``).
- Two matched rows of one polarity belong to one common-centroid array when they overlap along x, share a gate net of their islands that are no dummies, and have no Activ between them. The next row above the array's top row and the next row below its bottom row must be rows of dummies that span that row from end to end (``dummy row missing``). The two rows of mirror_cascoded have their gates on iin and vcas, so they form no array.
- A MIM unit is judged as an island whose top plate (MIM, through Vmim to TopMetal1) stands for its gates and whose bottom plate on Metal5 for its diffusions, so a dummy unit has both plates on one net. MIM units form rows and arrays of their own by the two rules above, with MIM in place of Activ between them, and they need no ring. A cap_array without a dummy row, or a matched row without its end dummy units, fails like a pair.
- A dummy strip is a MIM shape like any other. A strip above or below an array is a row of one dummy, and it serves as the array's dummy row when it spans the array's row from end to end. A matched MIM row may also end on a strip beside it: the nearest MIM past that end, within the row's height, must be a dummy that spans the row's whole height. A strip array without its top strip, without an end strip, or with an end strip cut short of a row, fails, and a strip whose top plate is cut from c is no dummy.
- Every NMOS island must lie in the hole of a closed loop of tie Activ under pSD and outside NWell, and every PMOS island in the hole of a closed loop of tie Activ clear of pSD inside the NWell of its gates (``guard ring missing``). Tie Activ is Activ that no GatPoly overlaps. We do not ask for nSD, as Magic ignores it. A slit of one grid step opens a loop.

The check prints one line for each finding with the cell and the place in µm and exits with 1. A clean cell gives one summary line and exit 0, and so does a cell with no MOS and no MIM, whose line says that it holds neither. A missing, empty or unreadable file, a missing cell and a cell with no shapes exit with 2.

Every cell of ``make layouts`` passes when we run the check on its GDS (``tests/test_structure_check.py`` runs it on every record). The rings and resistor segments hold no MOS and no MIM.

.. list-table::
   :header-rows: 1

   * - Kind
     - Islands (dummies), small, medium, large
     - Rows
     - Arrays
   * - mirror_simple
     - 4 (2), 8 (4), 10 (4)
     - 1, 2, 2
     - 0
   * - mirror_cascoded
     - 8 (4), 12 (4), 12 (4)
     - 2
     - 0
   * - pair_interdigitated
     - 4 (2), 6 (2), 6 (2)
     - 1
     - 0
   * - pair_common_centroid
     - 24 (16) at each size
     - 4
     - 1
   * - mirror_simple_pmos
     - 6 (4), 8 (4), 9 (6)
     - 2, 2, 3
     - 0
   * - cap_array (MIM units)
     - 40 (24), 50 (26), 80 (32)
     - 4, 5, 8
     - 1
   * - cap_array_strip (MIM units and strips)
     - 20 (4), 28 (4), 52 (4)
     - 6, 7, 10
     - 1

The signoff faults ``guard_ring_deleted`` (the ring of pair_interdigitated taken out of the layout code), ``dummy_row_deleted`` (both dummy rows of pair_common_centroid taken out) and ``dummy_strip_deleted`` (the strip above the matched rows of cap_array_strip taken out) are all caught by this check in ``signoff run signoff/primitives.toml`` (commit ab65e53).

The check cannot see everything:

- It reads shapes and nets, not sizes. A dummy of another width, length or finger count passes.
- Islands of another height form a row of their own, so a row that mixes widths reads as several rows that each need end dummies. Islands of one height with no Activ between them read as one row, even when they belong to two circuits.
- It reads no labels. A dummy counts as tied when all its terminals share one net, even a floating one or a rail other than its ring's.
- A gate in NWell counts as a PMOS whether or not pSD covers its island.
- An array is found only through shared gate nets inside the cell. Rows whose gates are joined outside the cell form no array and need no dummy rows, and two stacked rows that share a gate net for another reason, such as a bias line, need dummy rows.
- The next row above or below is the nearest row that overlaps along x, however far away it lies and whatever else lies between.
- A dummy strip beside a row is judged by its place and its nets, not by its width or its distance from the row, so a strip too narrow or too far away to give the outer units their edge passes. The record and DRC hold the width and the space.
- A ring is judged by its tie Activ and implant alone. Its contacts, Metal1 and net are left to the ring check and to LVS. A device whose Activ merges into the ring makes the ring no tie Activ, and the check reports the ring missing.

Rule measurements
-----------------

We measure two kinds of rule ourselves, with ``python3 -m yanora.checks.rules GDS ...``, which takes the cell of each file's name. The ``rules`` make target runs it on every built layout after ``layouts``, writes the table to ``build/rules.txt`` and fails when a margin is negative or a cell cannot be measured, and ``make check`` depends on it. Each line reads ``CELL FIGURE = VALUE um (limit L um, margin M um) at X, Y``, or says ``none`` with the reason, and the last line gives the verdict.

- LU.b is the largest distance from any point of N+ Activ outside NWell to the nearest pSD tie, with a limit of 20 µm. As in the kit deck, N+ Activ is Activ outside pSD and nSD.block, source, drain and the channel under GatPoly alike, and a tie is Activ under pSD. Both lie outside NWell and PWell.block. We grow the ties by a distance, as their union with a band along each edge and a polygonal circle at each vertex, and find by bisection to 1 nm the smallest distance at which they cover the N+ Activ. The grown ties lie inside the true ones, by at most 0.25 nm on the circle and a grid step where a corner is rounded, so the figure is never low and errs high by under 3 nm. On the test cases it read 1 nm high or less. A cell without N+ Activ reads ``none``, and one with N+ Activ and no tie reads ``inf`` and fails.
- The wide-line spaces are the smallest spaces between a line wider than a width and any metal of its layer that faces it over a run above a length. We find the wide lines as the kit deck does, by sizing the metal in and out again by half the width, and search for spaces out to ten times the limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Layer
     - Space at least (µm)
     - Beside lines wider than (µm)
     - Over a run above (µm)
   * - M1.e
     - Metal1
     - 0.22
     - 0.3
     - 1
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 0.6
     - 10
     - 10
   * - TM2.bR
     - TopMetal2
     - 5
     - 5
     - 50

These values are the plan's, and they equal the kit's rule values. On the wide-line test cases the kit deck (tables ``metal1``, ``metaln`` and ``topmetal2``) flagged each of the eleven rules once where the space is 5 nm under its limit and nothing in the other cases, as we do. TM2.bR is a recommended rule of the kit. Its values are in the DRC deck's own rule file but not in the PyCell technology file, and the deck checks it only with recommended rules on and never inside IND. We check it everywhere.

The kit deck judges LU.b otherwise. It grows the ties by 20 µm in forty steps of 0.5 µm with octagonal corners and flags only an N+ Activ polygon that touches none of the grown ties. So it passes an island of which any part lies within reach, and off the axes its reach is up to 21.6 µm (20 µm over cos 22.5°). On the test cases, ``run_drc.py --path=CASE.gds --topcell=CASE --table=latchup --mp=1`` from the kit's DRC folder gave these verdicts, and pytest runs it again each time.

.. list-table::
   :header-rows: 1

   * - Case
     - Ours (µm)
     - Kit deck
   * - farthest corner 19.9 µm from the tie
     - 19.901, pass
     - clean
   * - farthest corner 20.1 µm from the tie
     - 20.101, fail
     - clean
   * - island wholly 20.1 µm away along an axis
     - 20.400, fail
     - LU.b
   * - island wholly 20.1 µm away on a 3-4-5 diagonal
     - 20.521, fail
     - clean

From ``make check`` on the layouts of ``make layouts`` (30 cells, 360 figures), every primitive keeps its limits. No MOS primitive or resistor has a Metal1 line wider than 0.3 µm or a Metal2 to Metal5 line wider than 0.39 µm, and none uses TopMetal2. The Metal5 bottom plate of each cap_array is wider than 10 µm, but it is one plate with no other Metal5 within 6 µm, so its M5.e and M5.f figures read ``none`` too. The LU.b figures are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - LU.b (µm)
     - Margin (µm)
   * - pair_interdigitated_small
     - 2.150
     - 17.850
   * - pair_interdigitated_medium
     - 2.150
     - 17.850
   * - pair_interdigitated_large
     - 3.880
     - 16.120
   * - pair_common_centroid_small
     - 4.400
     - 15.600
   * - pair_common_centroid_medium
     - 7.400
     - 12.600
   * - pair_common_centroid_large
     - 11.400
     - 8.600
   * - mirror_simple_small
     - 1.700
     - 18.300
   * - mirror_simple_medium
     - 2.200
     - 17.800
   * - mirror_simple_large
     - 5.200
     - 14.800
   * - mirror_cascoded_small, medium, large
     - none
     - none
   * - mirror_simple_pmos_small, medium, large
     - none
     - none
   * - cap_array_small, medium, large, and cap_array_strip
     - none
     - none
   * - ring_psub_small, medium, large
     - none
     - none
   * - ring_nwell_small, medium, large
     - none
     - none
   * - rppd_segment_small, medium, large
     - none
     - none

The PMOS mirrors, the n-well rings, the MIM arrays and the resistors have no N+ Activ outside NWell, and the p-substrate rings hold only their tie.

Known weaknesses
----------------

- The cascoded mirror's copy error under mismatch has a sigma of 2.5% (30 samples at tt on the extracted netlist, ``signoff sim signoff/primitives.toml mirror --samples 30``), against a systematic error under 0.02%. As an OTA load carrying 2.5 µA this would give an offset of about 5 mV at a Gm of 12.6 µS. The cascode_copy row holds no samples, so nothing gates it. The OTA cells must size their load for the offset they need.
- In mirror_cascoded the na track lies beside the mirror gate track on iin, so na carries more wiring capacitance than nb (35.0 fF against 27.9 fF in the large size, 10.3 fF against 8.6 fF in the small, from the extracted netlists of the signoff run).
- In the interdigitated pairs every track lies on one side of the row, so one side's tracks are always nearer the row or the ring. In the medium size the gate-to-drain couplings agree within 4%, but da to sa is 0.59 fF against 0.11 fF for db to sb. The common-centroid pairs have no such difference.
- mirror_cascoded has no substrate tie of its own, so the n-well's capacitance to substrate goes to an untied node in its extraction. The block above must tie the substrate.
- mirror_simple_pmos has no substrate tie of its own either, and its extraction leaves the same untied substrate node. The block above must tie the substrate.
- The medium simple mirrors sit at 3.00:1 and 2.98:1, at the edge of the 3:1 outline.
- The OTA records keep four simple mirror parts of one island a side, which no fold brings within 3:1: the sinks of ota_gain and ota_damping (54.9 × 3.9 µm, 14:1) and the bias cell's diode (80.7 × 3.9 µm, 21:1). The bias cell's feed takes a row for each side, as mirror_simple_pmos_small does. These parts need other islands, which is the OTA layout's and the sizing search's choice.
- One-finger dummies keep the devices' L. At the kit's least L they would save more (by our estimate, without a build, about 150 µm² in mirror_simple_pmos_large), but the outer fingers would then see another neighbour than the inner ones.
- In every simple mirror the iin and iout tracks of each row run side by side along the whole row. In both medium mirrors they couple by 14.2 fF, against 13.5 fF in one row, from the extracted netlists of the signoff run at commit ab65e53.
- The PMOS sizes follow from what we expect the bias cell to need. The cell is not designed yet, and the sizes may change with it.
- Magic gives the tie ring's diffusion area to one dummy finger in the extracted netlists. That dummy has every terminal on the rail, so it changes nothing.
- The LU.b measurement leaves out the kit deck's 1 nm strip at the edge of DigiSub. The wide-line spaces are searched only out to ten times their limit, so a farther space reads ``none``, and the place given with each figure is one of its worst spots, not all of them.
- The kit's mismatch library gives each cap_cmim instance its own Gaussian area factor, with a sigma of 1% over the square root of its area in µm², and nothing that depends on place. The cap_match sigma therefore follows the MIM area of each side (√2 × 1% / √675 = 0.054% for the medium array) and is the same for any arrangement. It shows nothing of what the common centroid buys against gradients.
- In cap_array the TopMetal1 strips of unlike neighbouring columns, and each bus where it passes the ends of the other side's columns, couple a to b by 7.7, 14.7 and 24.6 fF in the small, medium and large arrays. Where A and B are C7 and C6, this couples vo to vm. We have not drawn a TopMetal1 shield on c between unlike columns. It would take about 3.3 µm more in each of the five column spaces that need one.
- In cap_array the dummy ring is made of full units, so the dummies take 24 of the 40 units of the small array, 26 of 50 in the medium and 32 of 80 in the large. The MIM of A and B covers 17%, 27% and 37% of the outlines, and 21%, 38% and 48% in cap_array_strip. The buses still lie between the matched rows and the strips above and below, so those strips sit about 5 µm from the outer units, as the dummy rows of units do.
- The kit's mismatch model cannot tell a strip from a dummy unit, so no bench shows what either ring buys. The choice rests on the edge that the outer units see, which both rings give.
- cap_array has no substrate tie, and the c plate's capacitance to substrate (53.8 fF in the medium array) goes to the untied node of its extraction. The block above must tie the substrate.
- The unit side is held only against TM1.a. The record's other limits are the kit's device limits, and we ran DRC on the three sizes in ``design/primitives.toml`` and on the two scratch arrays of 2.40 µm units, not on the sides between.
