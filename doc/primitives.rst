Layout primitives
=================

Every primitive is drawn from its record in ``design/primitives.toml`` by the layout builder, and the netlist writer turns the same record into the subcircuit in ``cells/``. Each kind is built at three sizes. MOS devices are SG13_dev ``nmosHV`` and ``pmosHV`` PCells, one PCell an island, and every island is an even number of fingers that begins and ends on a source. A dummy is an island whose gate and both diffusions are tied to the rail of its ring, so that LVS drops it.

Cells
-----

Areas are the ``area_um2`` figures of ``signoff run signoff/primitives.toml``. W and L are given a side, as the total of every island.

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

The common-centroid pairs have a full dummy row above and below the two matched rows and a dummy column at both ends of each matched row.

Split-source pairs
------------------

The OTA puts its degeneration resistor between the two sources, so A and B share no diffusion and have separate source pins. Gate and drain tracks (da, ga, gb, db) run on Metal2 above each matched row and the source tracks (sa, sb) below it. Every gate and drain wire runs up to the outermost track and every source wire down to the outermost one, with a via only on its own track, so A and B cross the same tracks.

The common-centroid pair is drawn as an upper half, turned by 180° to give the lower half. Because an ABBA row reads the same in both directions, the turn with A and B exchanged gives the same layout back, and six Metal3 straps at the centre join the halves' tracks. In the extracted netlists of the signoff run every coupling of an A net equals that of its B twin at all three sizes. The sa to sb coupling (27.7 fF in the medium pair) lies across the degeneration resistor, and with the 31 kΩ of rppd_segment_medium its zero sits near 185 MHz, far above the filter's band.

The medium common-centroid pair is the one that the ``pair`` bench measures, and it has 40 µm² of gate a side so that the offset sigma stays under the 2 mV of the pair_offset row. With 4 µm² a side the sigma was 4.9 mV in ``signoff sim signoff/primitives.toml pair --schematic --samples 30``.

Cascoded mirror
---------------

mirror_cascoded is a wide-swing PMOS cascode. The mirror row sits on VDD with its gates on iin, and the cascode row above it takes its gates from vcas, so iin is both the input drain and the mirror gate. Both rows share one n-well tie ring, which ties every bulk to VDD. The block that uses the mirror supplies vcas, and it must keep both the mirror and the cascode devices saturated.

The ``mirror`` bench biases vcas from a diode-connected ``sg13_hv_pmos`` (1 µm/2 µm) fed by the nominal 5 µA, so that vcas follows the threshold over process and temperature. In ngspice runs of the bench on the schematic every device of the mirror sat at least 0.19 V above its Vdsat at all three corners.

MIM capacitor array
-------------------

cap_array holds two capacitors, A and B, built from SG13_dev ``cmim`` units (model ``cap_cmim``). Every unit sits on one Metal5 plate, which is the shared bottom plate c, and the top plates a and b are on TopMetal1. Each column of the matched rows belongs to one side, in the order ABBABAAB, with four units of each side in a row. A dummy row above and below and a dummy column at both ends close a ring of dummy units around them. Each column spans every matched row, so both sides share their centre in y, and the column order puts both centres on the middle column line in x.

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
     - wiring_fF
   * - cap_array_small
     - a, b, c
     - 5 × 5
     - 8
     - 2
     - 306.4
     - 69.1 × 34.5
     - 2388
     - 87.6
   * - cap_array_medium
     - a, b, c
     - 7.5 × 7.5
     - 12
     - 3
     - 1026.9
     - 94.3 × 52.7
     - 4969
     - 145.6
   * - cap_array_large
     - a, b, c
     - 7.5 × 7.5
     - 24
     - 6
     - 2053.8
     - 94.3 × 77.0
     - 7261
     - 199.6

The capacitance is the kit's 1.5 fF/µm² over the MIM area and 0.04 fF/µm along its edge, as the schematic gives it at tt. Areas and wiring_fF are the figures of ``signoff run signoff/primitives.toml --only drc,lvs,pex -v``, in which all three sizes passed DRC and LVS. The large array holds 2.05 pF a side, above the 2 pF at which the filter's C6 and C7 start.

signoff's lvs drops each dummy, whose plates are both on c, as a shorted device, and compares the merged area of each side (675 µm² a side in the medium array). A dummy whose top plate floats, or which lies on a, fails it. We tried both on altered copies of the medium layout, with a scratch configuration that lists only that cell. The extracted netlists keep the dummies as shorted capacitors, which carry no current.

From ``signoff extract signoff/primitives.toml cap_array_small cap_array_medium cap_array_large``, the wiring couples a and b alike, and the substrate node of the extraction is the untied one that signoff ties to ground.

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
   * - simple_copy (%, stretch)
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

The cap_match figure comes from ``signoff sim signoff/primitives.toml caparray --samples 30`` at tt, on the extracted cap_array_medium, where the 30 samples of the ratio error lay between −0.130% and 0.091%. Without mismatch the ratio error is 0 on both the schematic and the extraction, where CA and CB are both 1064.8 fF (``signoff sim signoff/primitives.toml caparray --samples 0``).

The pair bench also prints the pair's Gm with the degeneration resistor rppd_segment_medium between sa and sb and 2.5 µA in each tail half. It read 22.2 µS to 22.3 µS over the 30 schematic samples of ``signoff sim signoff/primitives.toml pair --schematic --samples 30``.

Known weaknesses
----------------

- The cascoded mirror's copy error under mismatch has a sigma of 2.5% (30 samples at tt on the extracted netlist, ``signoff sim signoff/primitives.toml mirror --samples 30``), against a systematic error under 0.02%. As an OTA load carrying 2.5 µA this would give an offset of about 5 mV at a Gm of 12.6 µS. The cascode_copy row holds no samples, so nothing gates it. The OTA cells must size their load for the offset they need.
- In mirror_cascoded the na track lies beside the mirror gate track on iin, so na carries more wiring capacitance than nb (35.0 fF against 27.9 fF in the large size, 10.3 fF against 8.6 fF in the small, from the extracted netlists of the signoff run).
- In the interdigitated pairs every track lies on one side of the row, so one side's tracks are always nearer the row or the ring. In the medium size the gate-to-drain couplings agree within 4%, but da to sa is 0.59 fF against 0.11 fF for db to sb. The common-centroid pairs have no such difference.
- mirror_cascoded has no substrate tie of its own, so the n-well's capacitance to substrate goes to an untied node in its extraction. The block above must tie the substrate.
- Magic gives the tie ring's diffusion area to one dummy finger in the extracted netlists. That dummy has every terminal on the rail, so it changes nothing.
- The kit's mismatch library gives each cap_cmim instance its own Gaussian area factor, with a sigma of 1% over the square root of its area in µm², and nothing that depends on place. The cap_match sigma therefore follows the MIM area of each side (√2 × 1% / √675 = 0.054% for the medium array) and is the same for any arrangement. It shows nothing of what the common centroid buys against gradients.
- In cap_array the TopMetal1 strips of unlike neighbouring columns, and each bus where it passes the ends of the other side's columns, couple a to b by 7.7, 14.7 and 24.6 fF in the small, medium and large arrays. Where A and B are C7 and C6, this couples vo to vm. We have not drawn a TopMetal1 shield on c between unlike columns. It would take about 3.3 µm more in each of the five column spaces that need one.
- The dummy ring is made of full units, so the dummies take 24 of the 40 units of the small array, 26 of 50 in the medium and 32 of 80 in the large. The MIM of A and B covers 17%, 27% and 37% of the outlines.
- cap_array has no substrate tie, and the c plate's capacitance to substrate (53.8 fF in the medium array) goes to the untied node of its extraction. The block above must tie the substrate.
- The record takes a unit down to the kit's 1.145 µm, but below a side of about 2.4 µm the ``cmim`` PCell draws one Vmim and a TopMetal1 plate of 1.26 µm, narrower than TM1.a. We ran DRC only on the three sizes in ``design/primitives.toml``.
