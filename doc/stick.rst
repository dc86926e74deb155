Stick diagrams
==============

Design
------

We draw every cell from a stick diagram, a symbolic layout in a text file
``cells/NAME.stick``. The diagram lists the diffusion nodes and gates of the
NMOS and PMOS rows from left to right, and places contacts and Metal1 on a
small set of horizontal tracks. ``amble_carry/pcells/diagram.py`` reads it,
places the gate columns at legal pitches and draws the cell with the primitives
of ``amble_carry/pcells/primitives.py``. Each adder PCell of the AmbleCarry
library draws the diagram that its ``source`` parameter names, or the one in
``cells/`` when it is empty. The stick step, ``stick.build(name, path)`` in
``amble_carry/stick.py``, places that PCell with the diagram's path and writes
the flat GDS, and ``library=False`` draws the diagram directly. The PCells never
import the stick step.
The numbers below come from ``amble_carry/tech.py``.

The row template is the one of the kit's core site:

* The cell is 3.78 um high and a whole number of 0.48 um sites wide.
* VSS runs along y = 0 and VDD along y = 3.78, both 0.44 um wide with their taps.
* The NMOS Activ starts at y = 0.48 and grows upwards by its width. The PMOS
  Activ ends at y = 3.30 and grows downwards. The default widths are those of
  the kit's inv_1 (0.74 um and 1.12 um).

Metal1 runs on eight tracks, 0.34 um apart (one wire and one space):

.. list-table::
   :header-rows: 1

   * - Track
     - y (um)
     - Use
   * - t0
     - 0.71
     - NMOS diffusion contacts (default)
   * - t1
     - 1.05
     - NMOS diffusion contacts
   * - t2
     - 1.39
     - gate contacts
   * - t3
     - 1.73
     - gate contacts
   * - t4
     - 2.07
     - gate contacts
   * - t5
     - 2.41
     - gate contacts
   * - t6
     - 2.75
     - PMOS diffusion contacts
   * - t7
     - 3.09
     - PMOS diffusion contacts (default)

A gate contact on track y needs the NMOS top at most y − 0.22 um and the PMOS
bottom at least y + 0.22 um (half a contact plus Cnt.e). With the default
widths only t3 qualifies. The parser does not check this rule, and the kit's
DRC reports a violation as Cnt.e. We narrow devices where more gate tracks are needed, as
amble_inxa2_1 does with ``wn 0.64`` and ``wp 1.00`` to open t2 and t4.

Input pins are flat Metal1 pads, as the kit's are: a pad widens its net's wire to at least 0.21 um where the next track is free, so that a flat Via1 landing (0.29 by 0.21 um) fits its height. The compiler requires that such a landing can be centred anywhere from 0.48k − 0.12 to 0.48k + 0.12 um for some k (``tech.PIN_REACH``, design review R11), which puts the pad on every track of the block's 0.48 um Metal2 grid and on five or more of the seven site offsets of the platform's 0.42 um grid. Metal2 runs vertically on this platform, so a Via1 can sit at any height along a track, and a flat pad needs no rule in y. Output pins are vertical bars over the output's diffusion contacts at the cell's sides, widened where needed so that each holds a whole Via1 landing on the 0.48 um track next to the side, with free Metal1 room beside them so that a landing reaches them at every stock offset. A narrow vertical pin (``pin NET X Y0 Y1``) is still allowed; it must stand on x = k × 0.48 um and cover two of the heights 0.84 to 2.94 um in steps of 0.42 um. Each pin is also drawn on Metal1.pin, and the LEF abstract (``amble_carry/abstract.py``) declares that pad as the signal's PIN and puts the rest of the net's Metal1 in OBS, as the kit's cells do for their inputs. The supplies keep all their metal in the PIN.

Pin access
----------

``python -m amble_carry.pin_access LEF...`` counts, from the LEF, the placements at which each signal pin takes a Via1 on a Metal2 track: on the 0.48 um grid of our block flow and on the platform's stock grid of 0.42 um, whose tracks meet a cell at one of seven site offsets, in R0 and MY. A Via1 counts when its Metal1 landing (the via with 0.01 um of enclosure, and 0.05 um at two opposite ends, upright or flat) overlaps the pad within the pad's height, stays within the cell's sides, beyond which the neighbour's metal lies unseen, and keeps 0.18 um from every other Metal1 rectangle of the LEF that does not touch the pad; the via's Metal2 (0.20 um wide, 0.05 um past the via along the track) keeps 0.21 um from the cell's own Metal2. That is stricter than the rule where a far piece of the pin's own net is near, and it leaves notches out. Every pin must land on the 0.48 um grid, outputs at all seven stock offsets and inputs at five or more, in both orientations.

On the kit's LEF the count gives all seven offsets for every pin of sg13g2_xor2_1, and 3, 6 and 6 for the inputs A1, A2 and B1 of sg13g2_a21oi_1. On the LEF of every drawn cell built from the stick files of this tree, every pin lands at all seven stock offsets and on the 0.48 um grid, in R0 and MY (``python -m amble_carry.pin_access build/lef/*.lef``). The earlier layouts, with vertical input pins, landed S and CO at 5 of 7 stock offsets and Y at 3 of 7.

Statements
----------

One statement is written per line, and ``#`` starts a comment.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Syntax
     - Meaning
   * - ``cell NAME``
     - Cell name. ``stick.build`` requires it to match the file name.
   * - ``n: NODE GATE NODE ...``
     - NMOS row, diffusion nodes and gate nets alternating from left to right.
   * - ``p: NODE GATE NODE ...``
     - PMOS row, with as many islands and gates as the n row.
   * - ``wn W [gK ...]``, ``wp W [gK ...]``
     - Device width in um, for the whole row or for the listed gates.
   * - ``sites N``
     - Fixes the cell width at N sites instead of the smallest that fits.
   * - ``align PLACE PLACE``
     - Shifts the row so that the first place lands on the second. The default
       is ``align d0 k1``.
   * - ``space gK D``
     - Centre distance from gate K to gate K+1, in um.
   * - ``end gK D``
     - Activ from the island's edge to the near edge of gate K, the first or
       last gate of an island, in um. It can only lengthen the 0.34 um that an
       end contact needs.
   * - ``gate K TRACK [+|-|±D] [narrow] [n|p]``
     - Contact of gate K on a gate track. ``+`` and ``-`` shift the contact by
       0.085 um so that its 0.30 um poly pad is flush with one side of the
       gate. A signed number with a decimal point (``+0.135``) gives the
       shift in um. ``narrow`` draws the Metal1
       0.16 um wide and 0.26 um high instead of 0.26 um wide and 0.16 um high.
       ``n`` or ``p`` contacts only that half of a split gate.
   * - ``bridge gA gB TRACK``
     - Horizontal GatPoly, 0.13 um high, from gate A to gate B. Both gates must
       carry one net in both rows. A gate bridged to a contacted gate needs no
       contact of its own.
   * - ``jumper NET Y X0 X1``
     - A Metal2 crossing at height Y from X0 to X1: a Via1 with its Metal1
       landing (0.29 by 0.21 um) at each end and 0.20 um of Metal2 between.
       The two vias must be at least 0.41 um apart. The net's Metal1 must reach
       both landings. The LEF declares the Metal2 as OBS, and the pin-access
       count keeps every Via1 on a pin 0.21 um of Metal2 away from it.
   * - ``wire NET h TRACK X0 X1 [wide]``
     - Horizontal Metal1, 0.16 um wide (0.26 um with ``wide``).
   * - ``wire NET v X Y0 Y1 [wide]``
     - Vertical Metal1, 0.16 um wide (0.26 um with ``wide``).
   * - ``pin NET X Y0 Y1 [wide|W]``
     - Vertical Metal1 pin with its label, 0.21 um wide (0.26 um with ``wide``,
       W um with a number of at least 0.26). A narrow pin must stand on
       x = k × 0.48 um; a wide output bar is judged by the landing count
       instead. Two pins of one net may overlap, as the CO bars of both cells
       do where they widen.
   * - ``pin NET h Y0 Y1 X0 X1``
     - Flat Metal1 pin from Y0 to Y1 and from X0 to X1, with its label. A track
       as Y0 or Y1 stands for its wire's lower or upper edge. It must be at least
       0.21 um high and reach 0.48k ± 0.12 um with a flat Via1 landing.

The words of a row are these:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Word
     - Meaning
   * - ``net``
     - Node with one contact on the row's default track (t0 or t7).
   * - ``net@t0,t1``
     - Node with contacts on the listed tracks of its own row.
   * - ``~net``
     - Node without contacts. VDD and VSS cannot be written this way.
   * - ``|`` or ``|GAP``
     - Breaks the Activ. GAP is the Activ space in um, at least 0.21 (Act.b).

Every island starts and ends on a node. A gate with the same net in both rows
is one poly column. A gate with different nets is split, and it then needs one
``gate`` statement with ``n`` and one with ``p``. Every gate needs at least one
contact, or a bridge to a gate that has one. Supply nodes with contacts get a 0.26 um Metal1 strip to their rail.

Places on x are ``gK`` (gate centre), ``dK`` (node centre) or ``kK`` (K × 0.48
um), each with an optional offset (``g0+0.135``, ``d6-0.39``), or a number in
um. Places on y are the tracks t0 to t7 or a number. A wire extends 0.08 um
past both end points. A pin extends 0.08 um past an end given as a track, and
an end given as a number is its edge.

Positions
---------

Each island is placed from its left Activ edge:

* The first gate centre sits 0.34 um plus half a gate past the edge when a
  node at that end has a contact in either row (Cnt.c, Cnt.a and Cnt.f), and
  0.23 um (Act.c) when it has none. The same holds at the right end. ``end`` can lengthen either.
* The next gate follows at the contacted pitch of 0.51 um (Gat.a, Cnt.a and
  twice Cnt.f) when either row contacts the node between them, and at the
  uncontacted pitch of 0.31 um (Gat.a and Gat.b) otherwise. ``space`` can only
  widen this. Note that gates do not sit on the 0.48 um site grid, because a
  0.48 um contacted pitch would break Cnt.f.
* An inner node sits midway between its gates, rounded down to the 5 nm grid.
  An end node sits 0.15 um inside the Activ edge.
* The next island starts GAP after the right edge of this one.

The whole row is then shifted by ``align``. The cell width is the right Activ
edge plus 0.11 um, rounded up to whole sites. 0.11 um is the larger of half of
Act.b, so that two cells abut, and the 0.18 um of pSD.c less the row pSD's
0.07 um overhang; the kit keeps the same 0.11 um. The first Activ must also
start at least 0.11 um from the left side.
Offsets and numbers are used as written, so they must be multiples of 5 nm.

Example
-------

A NAND2 in four sites, as wide as the kit's nand2_1
(``tests/cases/stick_nand2.stick``):

.. code-block:: text

   cell stick_nand2

   # DIFFUSION
   n: VSS B ~m A Y@t0,t1
   p: VDD B Y@t6,t7 A VDD

   # GATE CONTACTS
   gate 0 t3 -0.14 narrow
   gate 1 t3 + narrow

   # PINS AND WIRES
   pin B k1 1.535 2.245
   pin A k3 1.535 2.245
   pin Y k2 t1 t7
   wire Y h t1 k2 d2

The NMOS node between the gates has no contact, but the PMOS row contacts Y
there, so the gates are 0.51 um apart (x = 0.735 and 1.245 um). With the
default ``align d0 k1`` the nodes sit at 0.48, 0.99 and 1.50 um. The Activ
ends at 1.65 um, so the cell needs 1.755 um and takes four sites (1.92 um).

* The Y pin runs on k2 from t1 to t7 over the PMOS drain at d1. A wire on t1
  joins it to the NMOS drain at d2.
* Both gate contacts use t3. They are shifted away from the Y pin and drawn
  narrow to keep 0.18 um of Metal1 space (M1.b) to it.
* The A and B pins run from 1.535 um to 2.245 um, which just covers the Metal2
  tracks at 1.68 um and 2.10 um.

``tests/test_stick.py`` builds this cell with ``stick.build("stick_nand2",
path, library=False)`` after pointing ``stick.STICK_FOLDER`` at
``tests/cases``. The kit's KLayout deck (``run_drc.py --topcell=stick_nand2
--no_density``) reports no violation on the resulting GDS.

Transmission gates
------------------

No drawn cell has a transmission gate yet, and a pair of them that forms a multiplexer is hard to draw in this format. Each gate of such a pair lies between the Metal1 columns that join the NMOS and PMOS rows of the two nets it passes, and the two gates take the select and its inverse in opposite rows. The four gate halves therefore sit in two pockets closed on both sides in Metal1, and the select, its inverse and the nets that leave the pair for the stages beside it (the S stage's input, the inverter that forms the second data net) must cross those columns in another layer. The only crossings that the format draws are horizontal Metal2 jumpers and poly bridges between whole gates of one net, so a multiplexer drawn today needs several jumpers over the same pocket. The kit avoids the pair in its own cells: sg13g2_mux2_1 selects in a static AND-OR-invert stage, and sg13g2_dlhq_1 steers its storage node with clocked inverters and draws no Metal2. A redrawn amble_inxa1 is easier with one of these first: a poly bridge between the halves of two split gates that passes under the middle column, or a vertical Metal2 link that joins a node's rows and leaves Metal1 free across the pocket.

Errors
------

Every error raises ``StickError`` of ``amble_carry/pcells/diagram.py``. An error in one statement gives the
file and line (``cells/amble_inxa2_1.stick:12: ...``). Errors about the whole
cell and errors found while placing and drawing give the file only, except
that pin errors also give the line.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Step
     - Reported causes
   * - Reading
     - Missing file, no ``cell`` line, a missing or repeated row, an unreadable
       statement, a bad number, net name, track or option, ``~`` on a supply,
       an island that does not alternate node and gate or ends on a gate,
       different numbers of islands or of gates per island in the two rows, a
       place that cannot be read.
   * - Placing
     - A ``space`` or ``end`` under the least, an ``end`` on an inner gate, a
       first Activ closer than 0.11 um to the left side, devices wider than
       ``sites``, a ``gK`` or ``dK`` that does not exist.
   * - Drawing
     - A gate without contact or bridge, a bridge between two nets, a split
       gate without separate ``n`` and ``p`` contacts, a narrow pin off the
       0.48 um grid, a vertical pin over fewer than two of the 0.42 um heights,
       a flat pin under 0.21 um high or short of 0.48k ± 0.12 um, a diffusion
       contact outside its Activ (with island and row).
