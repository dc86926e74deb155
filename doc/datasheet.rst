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

The functions are kept once in ``amble_carry/catalogue.py``, and the Verilog views in ``views/verilog`` are generated from it.

amble_inxa2_1
-------------

The carry is a mirror stage (cob = !MAJ) with five NMOS and five PMOS. The sum uses the identity that S = CI | (X ^ Y) equals CI | ((X | Y) & cob), because cob equals !(X & Y) whenever CI is low. Its stage sb = !(CI | (X | Y) & cob) has four NMOS and four PMOS. Two inv_1 stages drive S and CO. The 22 devices compare with 8 in the paper, whose circuit figure is not in our copy. Inputs on gates only and two restored outputs cost the difference.

The inner NMOS are 0.64 um and the inner PMOS 1.00 um wide, so that gate contacts fit on tracks t2 and t4 (Cnt.e). The cell is 19 sites wide against a target of 12. The input pins must each cover two Metal2 tracks, which blocks four Metal1 tracks at the pin, and X, Y, CI and cob all cross from the carry stage to the sum stage. The Y pin therefore sits in a 2 um break in the Activ, where CI, X and cob pass under and over it on tracks t1, t6 and t7.

Figures
-------

.. include:: cells.rst
