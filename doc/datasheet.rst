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

Every input reaches gates only. Every output of the cells drawn so far comes from a static CMOS stage equal to the kit's inv_1 (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um), so none of them is a pass-transistor cell.

Functions
---------

.. list-table::
   :header-rows: 1

   * - cell
     - S
     - CO
   * - amble_inxa2_1
     - (X ^ Y) | CI
     - MAJ(X, Y, CI)
   * - amble_fa_1
     - X ^ Y ^ CI
     - MAJ(X, Y, CI)

The functions are kept once in ``amble_carry/catalogue.py``, and the Verilog views in ``views/verilog`` are generated from it. ``tests/test_truth_table.py`` runs every view in Icarus and holds it to Table 1 of the paper, including the error rows of the inexact cells.

amble_inxa2_1
-------------

The carry is a mirror stage (cob = !MAJ) with five NMOS and five PMOS. The sum uses the identity that S = CI | (X ^ Y) equals CI | ((X | Y) & cob), because cob equals !(X & Y) whenever CI is low. Its stage sb = !(CI | (X | Y) & cob) has four NMOS and four PMOS. Two inv_1 stages drive S and CO. The 22 devices compare with 8 in the paper, whose circuit figure is not in our copy. Inputs on gates only and two restored outputs cost the difference.

The inner NMOS are 0.64 um and the inner PMOS 1.00 um wide, so that gate contacts fit on tracks t2 and t4 (Cnt.e). The cell is 19 sites wide against a target of 12. The input pins must each cover two Metal2 tracks, which blocks four Metal1 tracks at the pin, and X, Y, CI and cob all cross from the carry stage to the sum stage. The Y pin therefore sits in a 2 um break in the Activ, where CI, X and cob pass under and over it on tracks t1, t6 and t7.

amble_fa_1
----------

The exact cell is the 28-device mirror adder. Its carry stage is the one of amble_inxa2_1. The sum stage sb = !((X | Y | CI) & cob | X & Y & CI) has seven NMOS and seven PMOS, with the parallel branch (three devices) and the series branch (three devices) on one Activ. Two inv_1 stages drive S and CO.

Inner devices follow amble_inxa2_1 (NMOS 0.64 um, PMOS 1.00 um), except the PMOS gated by cob in the sum stage. It is 0.67 um wide, because its gate contact sits on track t5, which is the only free track where X, Y and CI pass over it. The pins lie as in amble_inxa2_1 (X at the left, Y in a 2 um break of the Activ, CI after its last gate). The cell is 22 sites wide against a target of 18.

Figures
-------

.. include:: cells.rst
