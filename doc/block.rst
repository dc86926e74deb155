Proof block
===========

The cells are signed off in a real block. ``rtl/adder_bank.v`` registers two 8-bit operands and a 3-bit select in kit flip-flops, holds up to eight ``rca8`` adders and registers the selected 9-bit result. ``rtl/rca8.v`` is a ripple-carry adder whose low NAB bits are approximate cells of one KIND, with bit 0 fed a low carry from an sg13g2_tielo, and whose other bits are amble_fa cells (bit 0 is amble_ha at NAB 0).

.. list-table::
   :header-rows: 1

   * - sel
     - adder
     - cells
   * - 0, 4
     - exact at drive 1, 2
     - amble_ha, amble_fa
   * - 1, 5
     - KIND 1 at NAB 4, drive 1, 2
     - amble_inxa1, amble_fa
   * - 2, 6
     - KIND 2 at NAB 4, drive 1, 2
     - amble_inxa2, amble_fa
   * - 3, 7
     - KIND 3 at NAB 4, drive 1, 2
     - amble_inxa3, amble_fa

An adder is in the bank only when all its cells are drawn. The parameter BUILT of ``adder_bank`` is the one list of them, and ``tests/test_block.py`` holds it to the drawn cells. Today sel 0, 1, 2 and 3 (amble_ha_1, amble_inxa1_1, amble_inxa2_1, amble_inxa3_1 and amble_fa_1) are built, and the four adders at drive 2 stand on ``signoff/pending``. A sel with no adder reads as zero.

Flow
----

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with ``block/config.mk``, and copies 6_final.odb, 6_final.gds and 6_final.v into build/block. Our LEF, GDS and Liberty come from build/. Notes on the set-up:

* The flow repairs at the slow and fast corners (CORNERS = slow fast), with our slow and fast Liberty next to the kit's.
* The adder cells are marked dont_touch after the power grid is built (``block/dont_touch.tcl``). Marked earlier, they are skipped by the global connections and their supply pins stay open, which sign-off's LVS reports.
* Routing tracks lie on the cells' pin grid, 0.48 um across and 0.42 um up, on Metal1 to Metal5, with a layer adjustment of 0.3.
* The rows are filled with fill cells only. The flow fills after detailed routing, and the platform notes of ``signoff help closing`` say that decap cells placed then can break M1.b against the routed Metal1, while placed before detailed routing they are clean. Our cells are not the reason.
* The core is sized by the flow for 50% utilisation of the synthesised cells (CORE_UTILIZATION = 50), with a 20 um margin for the platform's power ring, and the placer runs at PLACE_DENSITY 0.65. The platform's stock power grid needs 53.6 um of core height for its TopMetal2 straps (PDN-0185). With the relaid cells a square core at 50% is 14 rows (52.92 um) high and fails, so the core is 10% taller than wide (CORE_ASPECT_RATIO = 1.1), which gives 15 rows (56.70 um). Before the relayout, a square core at 55% failed the same way.

Results
-------

Run of ``make block`` on 2026-12-20 with the floorplan above, the bank's sel 0, 1, 2 and 3 adders, the relaid cells (amble_inxa1_1 22 sites, amble_inxa2_1 15, amble_inxa3_1 12, amble_fa_1 18, amble_ha_1 13, flat input pads) and their Liberty with the 15 ps step limit, on 8 cores, with a 5 ns clock (``block/adder_bank.sdc``). The ``signoff`` and antenna rows come from the runs of ``signoff run`` and ``tests/test_antenna.py`` on that block, in the same session:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - flow time
     - 60 s, the sum of the stage times in the flow's log, on 8 cores
   * - core
     - 5479 um2 (72.48 um wide, 75.60 um high), die 112.9 um by 120.2 um
   * - instance area
     - 3318.5 um2
   * - utilisation
     - 60.6%
   * - standard cells (fill excluded)
     - 145
   * - worst setup slack, slow corner
     - 1.88 ns
   * - routed check of ``signoff`` (uses, LVS, DRC)
     - pass
   * - the kit's antenna deck (``tests/test_antenna.py``)
     - 0 markers over 31 rules
   * - Via1 cuts on the signal pads of our cells
     - 159, one for each pin; 5 off the 0.48 um Metal2 tracks, all on CI of an approximate cell

The utilisation is higher than the 50% that sized the core. The floorplan reported an effective utilisation of 53.3% for the 2923 um2 of synthesised cells. The timing repair and the clock tree then added 31 buffers and 5 clock buffers (298 um2). The cells that the placer put beside ours were sg13g2_fill_2 (25 times), sg13g2_fill_1 (16), sg13g2_mux4_1 (5), sg13g2_tielo (2), sg13g2_dfrbpq_1 and sg13g2_buf_4 (1 each), and our own cells (14), counted from the cell boxes of 6_final.gds. ``library.abuts`` in ``signoff/amble.toml`` names these kit cells with the other cells that fill and finish rows (sg13g2_decap_4, sg13g2_decap_8, sg13g2_tiehi) and the kit cells that earlier runs placed beside ours (sg13g2_and3_1, sg13g2_buf_1, sg13g2_buf_2, sg13g2_nand2_1, sg13g2_nand2b_1, sg13g2_a21oi_1, sg13g2_mux2_1), so that the abutment check of ``signoff`` covers them on every run (375 side-by-side junctions in 24 rows in this session's run).

The worst path runs from b_q[0] through amble_ha_1 and the seven amble_fa_1 carries of the exact adder into result[7], 3.22 ns at the slow corner (2.96 ns before the relayout, with sel 2 alone). ``python -m amble_carry.block_report`` prints the figures of the last run, with the Via1 cuts on our signal pads, upright or flat, and those off the 0.48 um tracks, and ``.ci/run`` prints them in every CI run.

The router reaches every pin on its pad. The flat input pads let it choose where along the pad the Via1 goes, and it put some input cuts between tracks although each pad also holds a Via1 on a track (5 of 24 with sel 2 alone, 7 of 48 with sel 2 and 3, 1 of 72 with sel 1 to 3, 5 of 95 here); the output bars, which hold one whole Via1 on the track next to the cell's side, were reached on the track in every run. Before the relayout, with upright input pads on the track grid and output bars centred on it, no cut was off the tracks; in the first run of the relayout, with 0.26 um output bars at the cell's sides, 12 of the 16 output cuts were off the tracks, at the centre of the bar. The run before the pads became the pins (the CI run of commit 22c2ae7, at 16% utilisation) had 30 cuts on our pads for 40 pins, so ten pins were reached off their pads, on metal that the LEF then declared as PIN too.

``tests/test_block.py`` simulates build/block/6_final.v in Icarus with our Verilog views and the kit's models, over all 65,536 operand pairs of every built adder, against the bit-level rule of its cells taken from the catalogue (and against A + B for the exact adder).

``make block`` also renders the routed layout with KLayout into build/block/adder_bank.png (``block/render.py``, with the platform's layer properties). The picture is about 300 kB, so it is not committed.
