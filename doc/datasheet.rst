Datasheet
=========

The library holds approximate and exact adder cells for the SG13G2 CoreSite row (0.48 um by 3.78 um). Every cell has the pins of "Inexact Designs for Approximate Low Power Addition by Cell Replacement", runs from a 1.2 V supply on sg13_lv devices and abuts the kit's sg13g2_stdcell cells in any order and flip.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - X, Y
     - input
     - operand bits
   * - CI
     - input
     - carry in (not on the half adder)
   * - S
     - output
     - sum
   * - CO
     - output
     - carry out
   * - VDD, VSS
     - supply
     - Metal1 rails on the row edges

Every input reaches gates only. Every output comes from a static CMOS stage, so none of the cells is a pass-transistor cell. In most cells that stage is an inverter equal to the kit's inv_1 (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um) at drive 1, and to the kit's inv_2 (two such fingers, NMOS 1.48 um and PMOS 2.24 um in all) at drive 2. The S of amble_inxa3_1 comes from a complex stage, a mirror stage of its own at inv_1's widths.

The schematic check (``amble_carry/schematics/check.py``) takes an output's stage as the devices channel-connected between the pin and the rails. It refuses a stage in which an NMOS reaches VDD or a PMOS reaches VSS, one rail is not reached, a gate is tied to a rail, or an inner node is a port or drives a gate anywhere in the cell. An inverter stage must hold at least the drive times inv_1's widths in each row. In a complex stage every device, with its parallel fingers summed, must be at least the drive times inv_1's device of its type, so that a two-high stack of 0.37 um NMOS does not pass as one 0.74 um device (review finding R17).

Functions
---------

.. list-table::
   :header-rows: 1

   * - cell
     - S
     - CO
   * - amble_inxa1_1
     - X ^ Y ^ CI
     - CI
   * - amble_inxa2_1
     - (X ^ Y) | CI
     - MAJ(X, Y, CI)
   * - amble_inxa3_1
     - !MAJ(X, Y, CI)
     - MAJ(X, Y, CI)
   * - amble_fa_1
     - X ^ Y ^ CI
     - MAJ(X, Y, CI)
   * - amble_ha_1
     - X ^ Y
     - X & Y

The functions are kept once in ``amble_carry/catalogue.py``, and the Verilog views in ``views/verilog`` are generated from it. ``tests/test_truth_table.py`` runs every view in Icarus and holds it to Table 1 of the paper, including the error rows of the inexact cells.

amble_inxa1_1
-------------

S is the exact sum and CO a restored copy of CI: CIb = !CI on inner-sized devices, then CO = !CIb from an inv_1 stage, so CO is never a wire between two pins. The sum comes from the carry and sum stages of amble_fa_1 (cob = !MAJ feeds the sum stage only) and an inv_1 stage. The cell has 30 devices, two more than amble_fa_1, and is 22 sites wide against a target of 12.

Why so large: with inputs on gates only and both outputs from inv_1 stages, the smallest exact S = X ^ Y ^ CI that we worked out takes 26 devices (an XOR of X and Y, its inverse, a four-branch stage that selects by CI, and the output stage), and no arrangement of it that we tried fits one Metal1 layer in our stick format, where every gate column holds an NMOS and a PMOS and the NMOS and PMOS halves of a net meet either at a straight Metal1 column or through a loop at one of the two cell ends: CI, CIb or the XOR's outputs always had to cross a column of another net. The mirror adder's stages do fit, with one crossing. CI reaches both the sum stage and the CI buffer at the other side of S, so it crosses the sb column and S in Metal2: a jumper with a Via1 at each end, 2.5 um long at y = 1.43 um, which the LEF declares as OBS on Metal2. The kit's own cells keep to Metal1 except sg13g2_sdfbbp_1. What InXA1 keeps of the paper's intent is a short carry path: CI to CO is two inverters. In the typical Liberty of this tree, CI to CO takes 47 ps rising and 51 ps falling at 18.6 ps and 1 fF, against 94 to 117 ps for amble_fa_1, and 316 and 283 ps at 0.33 ns and 64.8 fF, against 397 to 403 ps.


The carry is a mirror stage (cob = !MAJ) with five NMOS and five PMOS. The sum uses the identity that S = CI | (X ^ Y) equals CI | ((X | Y) & cob), because cob equals !(X & Y) whenever CI is low. Its stage sb = !(CI | (X | Y) & cob) has four NMOS and four PMOS. Two inv_1 stages drive S and CO. The 22 devices compare with 8 in the paper, whose circuit figure is not in our copy. Inputs on gates only and two restored outputs cost the difference.

The inner NMOS are 0.64 um and the inner PMOS 1.00 um wide, so that gate contacts fit on tracks t2 and t4 (Cnt.e), except in the carry stage, which is sized for the ripple carry (Sizing, below). The cell is 15 sites wide against a target of 12 (19 before the relayout that closed the Activ break). The carry stage and the sum stage each leave two nodes of odd degree besides the outputs (a and c in the NMOS row, d and f in the PMOS row), so no single Activ strip holds either row, and the two stages sit on two strips 0.21 um apart (Act.b). The last Y gate of the carry stage and the first of the sum stage face each other across that space and are joined in GatPoly. X, Y, CI and cob cross the cell on tracks t4, t3, t2 and t5. cob joins its NMOS and PMOS drains through a loop over t1 and t6 around the CO inverter's gate, and sb does the same around the S inverter's gate, so that no vertical Metal1 cuts the four tracks between the stages. Each input pin is a flat pad that widens its wire where the next track is free: Y over t2 beside the carry stage's first gates, X over t3 where Y has ended, CI over t3 near its last gate. The output bars stand at the cell's sides, each widened to hold a whole Via1 on the 0.48 um track next to the side; CO widens over 0.9 um of its height only, so that it keeps M1.e's 0.22 um beside the cob column.

amble_inxa3_1
-------------

The carry stage is the mirror stage of amble_inxa2_1 (cob = !MAJ, five NMOS and five PMOS), and CO = !cob comes from an inv_1 stage. S = !MAJ comes from a mirror stage of its own whose ten devices are at inv_1's widths (0.74 um and 1.12 um), a complex-gate output. S therefore passes one stage where the earlier cell passed three (the carry stage, an inner inverter and the S inverter), and cob drives the CO stage only. The cell has 22 devices and is 16 sites wide, four more than the earlier cell and three more than 0.75 of its kit equivalent's 18 sites.

The output widths allow a gate contact on t3 only (Cnt.e with 0.74 um NMOS on t2 and 1.12 um PMOS on t4), so every gate of the S stage takes its contact on t3 and reaches its net through a short column. X runs on t4 over the stage and CI on t2 under it, and Y reaches the first gate of the stage on t3. The last gate of the stage takes Y on t5, past the end of X on t4. Y climbs to t5 at the first gate of the carry stage, which is why the carry stage's series branch takes Y next to the rail and X next to cob here. The S stage sits on two Activ islands, so that its output node ends both of them. The S node of the first island joins the output bar at the cell's side under the rows, on t1 and t6. The X and CI pads lie over the Activ space between the islands, one above the other.

amble_fa_1
----------

The exact cell is the 28-device mirror adder. Its carry stage is the one of amble_inxa2_1. The sum stage sb = !((X | Y | CI) & cob | X & Y & CI) has seven NMOS and seven PMOS, with the parallel branch (three devices) and the series branch (three devices) on one Activ. Two inv_1 stages drive S and CO.

Inner devices follow amble_inxa2_1 (NMOS 0.64 um, PMOS 1.00 um, and the carry stage sized as in Sizing), except the PMOS gated by cob in the sum stage. It is 0.67 um wide, because its gate contact sits on track t5, the track on which cob arrives while X, Y and CI pass under it. The carry stage is that of amble_inxa2_1, and the sum stage's Activ starts 0.21 um after it, where the two Y gates are joined in GatPoly. The series branch of the sum stage takes Y, X and CI in that order from sb, so that Y leaves t3 first and CI's pad can widen its wire over t3 before the S inverter. X's pad widens its wire over t5 after cob's last gate, and Y's pad lies as in amble_inxa2_1. The cell is 18 sites wide, its target (22 before the relayout that closed the Activ break).

amble_ha_1
----------

The half adder is a NAND (nd = !(X & Y)) and an OAI stage (xn = !((X | Y) & nd), which is !(X ^ Y)) on inner-sized devices, and two inv_1 stages: CO = !nd and S = !xn. nd drives the OAI stage and the CO stage, so no output pin drives a gate in the cell. The cell has 14 devices and is 13 sites wide against a target of 10.

The NMOS halves of the NAND and the OAI share no node, so the rows break twice: after the NAND, where the two X gates face each other and are joined in GatPoly, and before the S inverter. nd joins its NMOS and PMOS drains through a loop around the CO inverter's gate and reaches the OAI's gate on t5; xn does the same around the S inverter's gate. The input pads widen Y's wire over t3 and X's over t3 too, at different places, in the middle of the cell.

Drive 2
-------

Each drive-2 cell is its drive-1 cell with both output stages as two inv_1 fingers about a shared output node (amble_inxa3_2 keeps the inverter pair that amble_inxa3_1 had before its S stage), as sg13g2_inv_2 holds them: supply, gate, output, gate, supply. The inner stages keep their drive-1 sizes and now each drive two output gates. The two gates of a stage are joined in GatPoly on track t3, across the output column, and take their contact on the inner finger, around which the inner node loops between the rows as at drive 1. The output node stands between the fingers, so a supply column, not an output, meets the cell's side. Across a contacted node the gate pitch is at least 0.51 um (``CONTACTED_PITCH`` in ``amble_carry/tech.py``, review finding R1); the fingers of an output stage stand 0.60 to 0.725 um apart, so that the output bar holds a whole Via1 on the 0.48 um track beside its contacts. In the cells whose CO stage is at the left side, the gap after the inner CO finger puts every device from the first X gate on exactly one site right of its place at drive 1, so that the flat input pads keep the pin grid.

amble_inxa1_2
-------------

34 devices, 24 sites wide against a target of 18 (amble_inxa1_1 is 22). The S stage's fingers stand 0.725 um apart, so that the S bar reaches the Via1 at 7.68 um while it keeps 0.22 um (M1.e) from the sb loop and 0.18 um from the next VSS column. The CI buffer and the CO stage stay on the last Activ, after a 0.31 um break: CIb, CI, VSS, CIb, CO, CIb, VSS. CI still crosses the sb column and S in the Metal2 jumper at y = 1.43 um, and its pad lies between the CI buffer's gate and the inner CO finger. The CO bar reaches right to the VSS column, so that it lands on all seven offsets of the stock Metal2 grid. A version with no break and CIb at the cell's side would be 21 sites by our count of the gate positions (it was not drawn), but it leaves the CI pad no room for a Via1 window between the CO bar and the CIb column.

amble_inxa2_2
-------------

26 devices, 17 sites wide against a target of 18 (amble_inxa2_1 is 15). The two stages keep their one 0.21 um Activ break; the CO stage opens the first Activ and the S stage closes the second.

amble_inxa3_2
-------------

20 devices, 14 sites wide, 0.67 of its kit equivalent's 21 (amble_inxa3_1 is 16). It keeps the inner inverter m = !cob, which drives the two S fingers, because a mirror stage at inv_2's widths needs two fingers a device, 20 devices for S alone.

amble_fa_2
----------

32 devices, 20 sites wide, its target (amble_fa_1 is 18).

amble_ha_2
----------

18 devices, 14 sites wide against a target of 12 (amble_ha_1 is 13). The NAND and the OAI keep the layout of amble_ha_1, one site further right.

Sizing
------

The carry stage decides the ripple carry, so its devices are as wide as the row allows. In the other inner stages the devices keep the widths that let their gate contacts sit on t2 and t4. The rule for the carry stage is the following:

* A device is as wide as the NWell leaves it: NMOS 0.96 um (NMOS top 0.31 um under the NWell, NW.d) and PMOS 1.24 um (0.31 um of NWell enclosure, NW.c).
* Under CI's gate contact on t2, the CI NMOS and the NMOS beside it on the side of the contact's shift stop 0.22 um under the track (0.69 um, Cnt.e and Gat.d against the contact's 0.30 um poly pad).
* Beside a gate contact on t4, PMOS stays at 1.00 um, unless the pitch to that contact widens from 0.51 um to 0.515 um. The CI and the parallel Y PMOS take those two pitches to the parallel X's contact and reach 1.24 um. No cell grows by a site.
* The series X and Y PMOS stay at 1.00 um, because the pitch between them (0.395 um, no contact) holds the pads of both gates.

With X high and Y low, which is the ripple carry's case, the rising cob runs through the Y and CI PMOS of the parallel branch, both at 1.24 um, and the falling cob through the X and CI NMOS, both at 0.69 um. The table gives the carry stage's widths in order from the rail.

.. list-table::
   :header-rows: 1

   * - branch
     - NMOS (um)
     - PMOS (um)
   * - series, X and Y (amble_inxa3_1: Y and X)
     - 0.96, 0.96
     - 1.00, 1.00
   * - parallel pair, X and Y
     - 0.69, 0.96
     - 1.00, 1.24
   * - CI, next to cob
     - 0.69
     - 1.24

The rule rests on a probe of 2026-12-21 in which the device widths of the extracted netlists were changed in the netlist and each cell was run alone on its compare deck at 27 C (the probe's script is not kept). For amble_fa_1 (netlists of commit cc053e7), the carry stage at the rule's widths with 0.64 um under CI's contact moved the mean delay ratio from 1.159 to 1.126, with an energy ratio of 0.850 and an energy with the input drivers of 1.011, and 0.69 um there (netlists of the rule's layout) moved it to 1.121. In the same probe, with every carry NMOS but CI's at 0.96 um and the Y and CI PMOS at 1.24 um, widening the sum stage too (0.96 um NMOS, PMOS up to 1.24 um) moved the mean delay ratio from 1.111 to 1.115 and the energy with the drivers from 1.019 to 1.057, so the sum stage keeps its widths. Wider still, past what the row holds (0.90 um NMOS and 1.60 um PMOS in every carry device), the mean delay ratio was 1.058, so sizing alone does not bring the mirror adder to the kit's gates in this row. In amble_inxa3_1 a complex-gate output does (Compare, Targets).

Timing views
------------

The Liberty files in ``views/lib`` hold one corner each (typ_1p20V_27C, slow_1p08V_125C and fast_1p32V_m40C), with the kit's thresholds (50% for delay, 20% and 80% for slew). Every input to output pair has an arc without ``when`` on the kit's 7 by 7 grid (input slew 18.6 ps to 2.507 ns, load 1 fF to 300 fF), whose delay and slew are the pointwise slowest of the side states, so that setup analysis is safe. Every sensitising side state also has its own ``when`` arc, with its ``sdf_cond`` and internal power, on a 3 by 3 sub-grid of the kit's first, fourth and seventh slew and load (18.6 ps, 329.4 ps and 2.507 ns; 1 fF, 64.8 fF and 300 fF). Hold analysis takes the least of a pin pair's arcs, and the fast states differ from the slowest by up to three times (amble_inxa2_2's X to S rising). ``doc/characterisation.rst`` gives the method.

Figures
-------

.. include:: cells.rst
