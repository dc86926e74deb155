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

An adder is in the bank only when all its cells are drawn. The parameter BUILT of ``adder_bank`` is the one list of them, and ``tests/test_block.py`` holds it to the drawn cells. All eight adders are built, so the block places every cell of the library. A sel with no adder would read as zero.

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

Run of ``make block`` on 2026-12-21 with the floorplan above, all eight adders of the bank (the ten cells: amble_inxa1_1 22 sites, amble_inxa2_1 15, amble_inxa3_1 12, amble_fa_1 18, amble_ha_1 13, amble_inxa1_2 24, amble_inxa2_2 17, amble_inxa3_2 14, amble_fa_2 20, amble_ha_2 14) and their Liberty with the 15 ps step limit, on 8 cores, with a 5 ns clock (``block/adder_bank.sdc``), in the work tree of the session that drew the drive-2 cells. The ``signoff`` and antenna rows come from the runs of ``signoff run`` and ``tests/test_antenna.py`` on that block, in the same session:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - flow time
     - 77 s, the sum of the stage times in the flow's log, on 8 cores (132 s for the whole ``make block``)
   * - core
     - 9057 um2 (92.16 um wide, 98.28 um high), die 132.5 um by 141.8 um
   * - instance area
     - 5062.2 um2
   * - utilisation
     - 55.9%
   * - standard cells (fill excluded)
     - 238
   * - worst setup slack, slow corner
     - 1.57 ns
   * - routed check of ``signoff`` (uses, LVS, DRC)
     - pass
   * - the kit's antenna deck (``tests/test_antenna.py``)
     - 0 markers over 31 rules
   * - Via1 cuts on the signal pads of our cells
     - 318, one for each pin; 7 off the 0.48 um Metal2 tracks

The utilisation is higher than the 50% that sized the core. The floorplan reported an effective utilisation of 52.0% for the 4710 um2 of the 176 synthesised instances. The timing repair and the clock tree then brought the count to 238 cells. The cells that the placer put beside ours were sg13g2_fill_2 (57 sides), sg13g2_fill_1 (34), sg13g2_mux2_1 (6), sg13g2_dfrbpq_1 and sg13g2_mux4_1 (4 each), sg13g2_tielo, sg13g2_a22oi_1, sg13g2_and2_1 and sg13g2_o21ai_1 (2 each), sg13g2_a21oi_1, sg13g2_buf_1 and sg13g2_buf_4 (1 each), and our own cells (12 sides), counted from the placements in 6_final.def and the cell widths of the LEF files by a short script of that session that is not committed. ``library.abuts`` in ``signoff/amble.toml`` names these kit cells with the other cells that fill and finish rows (sg13g2_decap_4, sg13g2_decap_8, sg13g2_tiehi) and the kit cells that earlier runs placed beside ours (sg13g2_and3_1, sg13g2_buf_2, sg13g2_nand2_1, sg13g2_nand2b_1), so that the abutment check of ``signoff`` covers them on every run; sg13g2_a22oi_1, sg13g2_and2_1 and sg13g2_o21ai_1 joined the list with this run.

The worst path runs from b_q[0] through the four amble_inxa3_1 cells and four amble_fa_1 cells of sel 3 into result[7], 2.98 ns from the clock's source at the slow corner. ``python -m amble_carry.block_report`` prints the figures of the last run, with the Via1 cuts on our signal pads, upright or flat, and those off the 0.48 um tracks, and ``.ci/run`` prints them in every CI run.

The router reaches every pin on its pad. The flat input pads let it choose where along the pad the Via1 goes, and it put some input cuts between tracks although each pad also holds a Via1 on a track (5 of 24 with sel 2 alone, 7 of 48 with sel 2 and 3, 1 of 72 with sel 1 to 3, 5 of 95 with sel 0 to 3, 7 of 318 here, four on CI pads and three on X pads, sorted by pin with a short script of that session that is not committed); the output bars, which hold one whole Via1 on the track next to them, were reached on the track in every run. Before the relayout, with upright input pads on the track grid and output bars centred on it, no cut was off the tracks; in the first run of the relayout, with 0.26 um output bars at the cell's sides, 12 of the 16 output cuts were off the tracks, at the centre of the bar. The run before the pads became the pins (the CI run of commit 22c2ae7, at 16% utilisation) had 30 cuts on our pads for 40 pins, so ten pins were reached off their pads, on metal that the LEF then declared as PIN too.

``tests/test_block.py`` simulates build/block/6_final.v in Icarus with our Verilog views and the kit's models, over all 65,536 operand pairs of every built adder, against the bit-level rule of its cells taken from the catalogue (and against A + B for the exact adder).

Carry path after extraction
---------------------------

Review finding R3 asks whether the Liberty tables hold on a real carry chain, where each cell drives the next through routed wire. ``make carry-path`` (``python -m amble_carry.carry_path run``, which ``make test`` runs before pytest) takes the carry path of sel 2 (KIND 2 at NAB 4, drive 1): from the launching flip-flop a_q[0] through X to CO of bit 0, CI to CO of bits 1 to 6 and CI to S of bit 7, then through the result logic into D of result[7], with A going from 0x00 to 0x01 and B held at 0xFF, so that the carry ripples through all eight bits. At the typical and the slow corner:

* OpenSTA reads 6_final.v, our Liberty and the kit's, the flow's SDC and the SPEF that the flow's final report wrote with OpenRCX and the platform's rules (``RCX_RULES``, rcx_patterns.rules), with every other register held by case analysis, and reports the path through the chosen pins and edges.
* The package writes the ngspice deck from the same netlist and SPEF: our cells' netlists from ``signoff extract``, the kit's cells from its SPICE library, every net of the path as the SPEF's resistors and capacitors (coupling capacitors grounded, as OpenSTA reads them with its coupling reduction factor of 1), every other cell with an input on those nets as a real load, the outputs of path cells that leave the path loaded by their net's capacitance and pin loads, the side inputs held at the values that an evaluation of the netlist's Liberty functions gives (a side input that changes with A must be masked by the path cell's function, or the run fails), the launching flip-flop clocked by a ramp of the slew that OpenSTA reports at its CLK pin, and the capturing flip-flop as the end.
* The test (``tests/test_carry_path.py``) asks agreement within 10% on the path and 15% on each stage; a miss stands on ``signoff/pending`` with its figures. For the first wire of the path, the SPEF's Elmore delay is printed next to both tools' wire delay, and the test file holds the package's Elmore sum of that net (taken into ``tests/fixtures/carry_net.spef``) to the same sum written out term by term in the test from the fixture's numbers.

.. include:: carry_path.rst

Sized carry stages
~~~~~~~~~~~~~~~~~~

The carry stages of amble_fa, amble_inxa2 and amble_inxa3 take the widest devices that the row allows, and amble_inxa3_1 takes S from a mirror stage of its own (Datasheet, Sizing). The table gives the carry path above and the block's worst setup slack from the flow's final report, before and after, each from the CI run of a clean clone on 8 cores.

.. list-table::
   :header-rows: 1

   * - figure
     - CI of cc053e7 (before)
     - CI of eb4c17c (after)
   * - carry path at typ_1p20V_27C, OpenSTA and ngspice
     - 1927.0 ps and 2056.4 ps
     - 1824.0 ps and 1904.2 ps
   * - carry path at slow_1p08V_125C, OpenSTA and ngspice
     - 3096.0 ps and 3293.4 ps
     - 2919.9 ps and 3033.4 ps
   * - worst setup slack, slow corner
     - 1.60 ns, through the four amble_inxa3_1 and four amble_fa_1 of sel 3 (3.54 ns of arrival)
     - 1.55 ns, through the four amble_inxa2_2 and four amble_fa_2 of sel 6 (3.56 ns of arrival)

The carry path is 7.4% shorter in ngspice at the typical corner and 7.9% at the slow corner. The worst slack is 0.05 ns less, although every point of the CI to CO tables of the resized cells (the arcs without ``when``) is faster in the slow Liberty, by 0.2% to 5.8%, and by 2.8% to 23.4% in amble_inxa3_1. The wider carry devices and amble_inxa3_1's second stage raise the pin capacitance of X and Y (in the typical Liberty, amble_fa_1's Y from 10.4 to 11.5 fF, amble_inxa3_1's Y from 6.0 to 16.3 fF), and the flip-flops of the operands drive bit 0 of all eight adders. In OpenSTA on both blocks (final netlist, SPEF and SDC, slow corner), the worst path through the exact adder of sel 0 took 0.566 ns from b_q[0]'s clock to Q against 0.523 ns before, while its six carry stages from bit 1 to bit 6 took 1.564 ns against 1.573 ns.

``make block`` also renders the routed layout with KLayout into build/block/adder_bank.png (``block/render.py``, with the platform's layer properties). The picture is about 300 kB, so it is not committed.
