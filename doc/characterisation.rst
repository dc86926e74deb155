Characterisation
================

Every cell is characterised on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's ngspice models of the corner's process. The characteriser is ``amble_carry/characterise`` and runs as ``make lib``. It writes ``build/lib/amble_carry_CORNER.lib`` for every locked corner, and ``make views`` copies them into ``views/lib``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32 V
     - -40 C
   * - typ_1p20V_27C
     - mos_tt
     - 1.20 V
     - 27 C

The corners are read from ``signoff/amble.limits.toml``, and the slow and fast corners run first, because the block flow needs them.

Arcs
----

Every input to output pair gets one arc for each side state of the other inputs in the output's cone in which the output follows the input. The arc carries that state as its ``when`` and ``sdf_cond``, and its timing sense follows the function in that state. The arc without ``when`` is not simulated. Its timing tables are the pointwise slowest of the state tables, its sense is non_unate where the states disagree, and its internal power is their mean. InXA1's CI to CO has no side input in its cone, so it has the one arc without ``when``. Over the ten cells of the first release this gives 122 arcs a corner.

Each arc is simulated once for each of the kit's seven input slews (18.6 ps to 2.507 ns). One transient holds seven copies of the cell, one for each load of the kit's grid (1 fF to 300 fF), driven by the same straight ramp, first rising and then falling. The ramp's 20% to 80% time is the slew. Delays are taken between the 50% points and output slews between the 20% and 80% points. The window after each edge is the ramp plus a settling time per pF of the largest load, and a run fails when any output is further than 1% from its rail at the end of a window.

The time step is held at 5 ps in every run, because the smallest load switches in about 25 ps even behind the slowest ramp. A step tied to the input ramp gave output slews up to twice too long.

Power and capacitance
---------------------

* Internal energy of an edge is the supply charge times VDD, less the leakage of the new state over the window, less the load's C V^2 on an edge where the supply charges the load.
* Pin capacitance is the charge that the input source delivers over the swing, at the fastest slew and the smallest load, averaged over the pin's arcs.
* Leakage is computed at every input state from an operating point. It counts the supply and the sources that hold inputs high.

Runs
----

Every ngspice run has its own folder under build/char/CORNER/CELL/ARC/slewN with the kit's ``.spiceinit`` and ``set num_threads=1``, because ngspice 45 starts two threads per run whatever OMP_NUM_THREADS says. A pool of one worker a core runs them. A missing or failed measure, an unreadable line, an error line or a non-zero exit of ngspice fails the whole characterisation.
