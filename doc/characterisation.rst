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

Every input to output pair gets one arc for each side state of the other inputs in the output's cone in which the output follows the input. The arc carries that state as its ``when`` and ``sdf_cond``, and its timing sense follows the function in that state. InXA1's CI to CO has no side input in its cone, so it has the one arc without ``when``. Over the ten cells of the first release this gives 122 state arcs a corner.

Each state runs a probe first, a 3 by 3 sub-grid of the kit's indices (the first, fourth and seventh slew, 18.6 ps, 329.4 ps and 2.507 ns, and load, 1 fF, 64.8 fF and 300 fF), both edges. The ``when`` arc of the state is written on that sub-grid (templates ``TIMING_DELAY_3x3`` and ``POWER_3x3``), with its power, so that hold analysis sees the fast states too. In the typical Liberty of the first release, amble_inxa2_2's X to S rising took 251 ps in its slowest state and 84 ps in its fastest.

The arc without ``when`` of a pin pair is written on the whole 7 by 7 grid. For each output edge, every state whose delay is the slowest, or within 5% of the slowest, at any probe point, and every state whose output slew is the slowest at any probe point, runs the other 40 points of the grid with the input edge that makes that output edge, and its nine probe points complete its grid. The arc's delay and slew tables are the pointwise slowest of those grids, its internal power their mean, and its sense non_unate where the states disagree. One state is not enough: at the fast corner amble_inxa1_1's X to S rising had one state slowest at the fastest slew and another at the slowest, and either alone was up to 27.5% below the pointwise slowest elsewhere (review finding R19). ``doc/full_grids.rst`` lists the states kept at each corner.

Delays alone do not pick the slowest slews. In a state whose output follows the input through fewer stages, the output of a slow ramp moves with the ramp, so its slew is the largest while its delay is the least. On the committed tables of 9c9b490, where every state had its whole grid, a pick by delays alone kept 201 to 207 of the 244 single-edge grids a corner and held every delay table exactly, but 19 to 23 slew tables a corner fell more than 2% below the slowest state, by up to 66.5% (amble_ha_2 Y to S falling at 2.507 ns and 1 fF, fast corner, 23.6 ps against 70.4 ps). With the slowest slew at a probe point kept too, the same tables keep 228 to 234 grids a corner and every written table lies within 1.3% of the slowest state. The plan had counted 107 to 113 single-edge grids a corner, which these tables do not bear out.

Transients
----------

Each state's probe runs in one process, which holds one copy of the cell and one load capacitor on its output, and the rest of a kept state's grid runs in a second process. Before each transient the input source and the load are altered, and the vectors of the previous transient are dropped once it is measured. The input is a straight ramp whose 20% to 80% time is the slew: first rising and then falling in a probe, and in the rest of the grid rising, falling, or both where both edges of the state are kept. A transient of one falling edge starts from the operating point with the input high. Delays are taken between the 50% points and output slews between the 20% and 80% points.

The window after each edge is the ramp plus 0.8 ns plus a settling time per pF of the largest load (22 ns at the slow corner, 11 ns at the typical and 9 ns at the fast), the same for every load of a slew. Those figures hold for an inverter at the pin. An output from a complex stage settles behind a stack, so the 0.8 ns and the time per pF are multiplied by the most devices in series between the pin and a rail in the extracted netlist (two for amble_inxa3_1's S, whose S rose to only 1.096 V of 1.2 V at the end of the typical window with 0.3 pF before). A run fails when the output is further than 1% from its rail at the end of a window.

Most of a window is quiet: the input ramp before the output moves, or the settled tail after it. ngspice holds one step limit for a whole transient, and the kit's PSP transistors add nothing to its truncation error, so a single limit either holds the fine step over the whole window or lets the output's edge through coarse. The process therefore drives ngspice's shared library (``amble_carry/characterise/steer.py``), whose synchronisation callback is asked for the next step before every time point, and lowers it there:

.. list-table:: Step rules of one edge
   :header-rows: 1

   * - phase
     - largest step
   * - before the first ramp, and once the output has settled and the ramp has ended
     - 2 ns, below which ngspice's truncation error steers
   * - first step after a ramp start
     - 0.1 ps
   * - input ramp
     - the ramp over 20, at least 5 ps
   * - from the ramp start until the output has settled
     - the step in which no node of the cell moves by more than 2% of VDD at its slope over the last step, not below the output's limit
   * - output between 1% off its old rail and 80% of its swing
     - 5 ps plus 300 ps per pF of the load, at most 30 ps (and the ramp's limit while the ramp lasts)
   * - output from 80% of its swing until within 1% of its new rail, after the ramp
     - a tenth of the output's own 20% to 80% time, not below the output's limit
   * - window end
     - a time point, so that no integral ends inside a step

Three things need care with coarse steps:

* Trapezoidal integration rings in the currents of a coarse tail. After a breakpoint (each ramp corner), ngspice takes one backward-Euler step, whose charge does not match the trapezoid of the ringing current before it. Without the short first step, the second edge of amble_fa_1 Y to S at 180 fF and 18.6 ps (slow corner) drew 0.13 fC less than a run at 1 ps steps. With it, and with a 200 ps tail limit, the trapezoid of the stored points came within 0.01 fC.
* ngspice's own ``meas integ`` was 0.24 fC off over that window, against the trapezoid of the same vectors. The supply and input charges are therefore the trapezoid of the stored points between window start and end, taken by the runner, and both bounds must be time points.
* With a synchronisation callback, ngspice 45 ends every transient with "Timestep too small" once it stands on the stop time, after its last point is stored. The runner checks that each transient reached its stop time and fails otherwise. It also fails a transient of more than 200,000 steps, a step rule that is not positive, an unknown command and a window bound that is not a time point.

The charge tolerance of the truncation error is 1e-19 C, so that the extracted wiring capacitors steer the step where an inner node moves. The limits were set on the benchmark's arcs by probes in the work tree of this change (2026-12-21). Output limits of 40 and 50 ps at 0.3 pF moved energies by up to 0.29 and 0.45 fJ against the first method, the second past the benchmark's bar. A ramp over 10 steps instead of 20 moved a typical-corner delay by 3.7 ps, Without the node rule the ramp needed 80 steps, because a fast output edge inside a slow ramp went through coarse: at 40 steps a fast-corner slew at the slowest ramp came out 30 ps too long.

Power and capacitance
---------------------

* Internal energy of an edge is the charge drawn from VDD over the window, times VDD, less the supply's share of the new state's leakage over the window, less the load's C V^2 on an edge where the supply charges the load. The charge that the input source delivers is not counted, because the driving cell pays for it, and for the same reason the gate current that the held-high inputs draw is not taken off.
* Entries can be negative. Part of the charge that a rising input pushes through the gate capacitances reaches the output and VDD, so the supply delivers less than C V^2. For amble_fa_1 of 22 sites, X rising into S with Y and CI low at 18.6 ps and 1 fF (typical corner), VDD delivered 0.31 fC, the load took 1.2 fC and the entry was -1.064 fJ. On the relaid cell of 18 sites, whose X wiring lies further from S, the same entry is +0.10 fJ. The rise and fall entries of every arc add up to a positive energy at every grid point (at least 12.4 fJ, in the tables of the run of commit 0cd4d66). ``tests/test_characterise.py`` works that one entry out from the run's own supply integral and the Liberty leakage, and ``tests/test_steer.py`` holds the runner's charge of a ramp into 100 fF to C times the capacitor's voltage within 0.01%.
* Every load of a slew shares the window of the largest load, so every entry takes in the same settling of inner nodes after its edge. Stack nodes that a transistor charges to within its threshold of a rail keep settling long after the output, so no window of a few ns holds all of it. What an edge still draws over nine more windows is measured by the benchmark (below). It stands on ``signoff/pending`` (``release:char:energy_window``), with the study below.
* Settling study (probes in the work tree of this change, 2026-12-21, amble_fa_1 Y rising into S with X low and CI high, 31 ps ramp, 1 fF, each edge from its own operating point, Gear's rule at steps of at most 20 to 50 ns, energy less the settled supply current). Against the entry over the window (about 10 ns), the settled energy was 1.18 fJ (10.6%) more at the slow corner, reached within about 5 us, 1.14 fJ (8.6%) more at the typical corner within about 100 us, and 0.24 fJ (1.6%) more at the fast corner within about 50 us, after which the supply current still rose by 0.05% up to 600 us at -40 C. The trapezoidal rule can't take that tail in large steps: at 20 ns steps the supply current swung by 1.1 uA about its 1.7 nA of leakage. On Gear's rule, steps of 1 us kept the settled energy within 0.06 fJ of 50 ns steps, and a 5 us step was 0.32 fJ off at the slow corner. One settling run of both edges a state at 1 us steps, out to 30 us (slow) and 300 us (typical, fast), added 6% to the simulator work of the whole characterisation (9.786e5 against 9.236e5 transistor-iterations an arc, ``make lib`` in the work tree), but its baseline is the problem: the operating point's supply current and the run's own last current agree only to ngspice's relative tolerance (0.09% at the fast corner), and over 600 us that is 0.5 fJ, past the bar of 0.1 fJ. So it was not kept.* Pin capacitance is the charge that the input source delivers over the swing, at the fastest slew and the smallest load. ``rise_capacitance`` and ``fall_capacitance`` are its mean over the pin's arcs, and ``rise_capacitance_range`` and ``fall_capacitance_range`` its least and greatest.
* Leakage is computed at every input state from an operating point. It counts the supply and the sources that hold inputs high, so the gate current drawn through a held-high input is part of it. For amble_fa_1 in state X&Y&CI at the typical corner, 256 pW come from VDD and 222 pW through the three inputs, 477.75 pW in all.
* Every drive of a family shares one ``cell_footprint`` (amble_inxa2, amble_fa, and so on), so a resizer can swap drives.

Runs
----

Every process has its own folder, build/char/CORNER/CELL/ARC/probe and build/char/CORNER/CELL/ARC/rest, with the kit's ``.spiceinit`` and ``set num_threads=1``, because ngspice 45 starts two threads per run whatever OMP_NUM_THREADS says. An arc's process is the Python interpreter running ``steer.py`` on ngspice's shared library (/usr/local/lib/libngspice.so, or the one that NGSPICE_LIBRARY names), with the circuit in deck.sp and the commands in script.txt. The leakage decks run the ngspice program. A pool of one worker a core runs the probes, slow and fast corners first, and takes the rest of a pin pair's kept grids as soon as every probe of the pin pair is in. The characteriser prints the single-edge transients done and the time elapsed after every process, and at the end the kept grids, and writes the kept states of each corner to build/char/CORNER/kept.json. A missing or failed measure, an unreadable line, an error line, an unknown command, a non-zero exit or a pin pair without a kept state fails the whole characterisation.

A run has no time-out. ngspice 45 offers no limit on the count of time points or iterations of a transient (it answers ``option itl5`` with "currently unsupported"), and a limit in seconds would depend on the machine. Each time point is still held to ngspice's default of ten iterations (ITL4), after which the step is cut, and a step below the minimum ends the run with an error. The runner ends its process after 200,000 steps in one transient, several hundred times the usual count.

Cost
----

The characteriser counts its own work in figures that do not depend on the machine:

* simulator work, the Newton iterations of each process (ngspice's ``rusage`` report, "Total iterations", summed over its analyses) times the transistors that each iteration evaluates (copies of the cell times the transistors of its extracted netlist). Every iteration loads every transistor's model, and loading takes most of the analysis (16.5 s of 19.7 s in the steered run of the slow benchmark arc);
* time points, from the same report. They are printed but not used as the cost, because a time point takes one or several iterations. The steered method's coarse steps take more iterations each (3.2 against 2.4 for the method by load, on the slow benchmark arc);
* processes started, each of which costs about 0.3 s before its first time point.

It also prints the CPU seconds of its processes (user and system time of each child) and the wall time. These depend on the machine and are never gated, and the reference decks of the benchmark took 62.5 core-seconds an arc on one machine at 11:54 and 114.1 at 13:52 of the same day, so figures of different runs are compared by their counts and only the benchmark compares core-seconds, side by side in one pool. The characterisation of the ten cells at the three corners (366 arcs, 17,934 transients, 396 processes) measured:

.. list-table::
   :header-rows: 1

   * - figure
     - by load, CI run of 56f8419
     - steered, ``make lib`` in the work tree of this change
     - steered, CI run of fdca0e0
   * - transistor-iterations an arc
     - 2.04e6
     - 1.052e6
     - 1.052e6
   * - time points an arc
     -
     - 1.25e4
     - 1.25e4
   * - core-seconds an arc
     - 17.4
     - 11.6
     - 12.9
   * - wall time with 8 workers
     - 1078 s
     - 543 s
     - 646 s

The work fell 1.94 times. The core-second figures come from different machines and times and are not a ratio. The benchmark's ratio against the same reference, in one pool, rose from 3.83 (method by load, 11:54) to 7.31 (steered, 13:52), 1.91 times, and was 7.03 in the CI run of fdca0e0.

With full grids only for the kept states, the characterisation runs 366 probes of nine two-edge transients and 692 of the 732 single-edge grids, 34,268 single-edge transients in 762 processes:

.. list-table::
   :header-rows: 1

   * - figure
     - every state on the whole grid, CI run of fdca0e0
     - kept states, ``make lib`` in the work tree of this change
     - kept states, clean-clone CI of 6fb73b4
   * - transistor-iterations an arc
     - 1.052e6
     - 1.014e6
     - 1.014e6
   * - time points an arc
     - 1.25e4
     - 1.20e4
     - 1.20e4
   * - processes
     - 396
     - 762
     - 762
   * - core-seconds
     - 4,750
     - 3,016
     - 3,117
   * - wall time with 8 workers
     - 646 s
     - 381 s
     - 393 s

The simulator work fell 3.6%, because the pick keeps 95% of the grids (``doc/full_grids.rst``), and the probes add a process for each state. For 3.6% less work the CI run of 6fb73b4 took 34% fewer core-seconds than that of fdca0e0, and the next clean-clone CI, of f00e824, took 3,964 core-seconds and 501 s for the same counts on the same machine, so core-seconds of different runs are not a ratio. The target of 3,000 core-seconds is not met in the CI run, and it stands on ``signoff/pending`` (``release:char:cost``).

Benchmark
---------

``make char-bench`` (``python -m amble_carry.characterise.bench``), which ``.ci/run`` calls, runs the characteriser's method beside a fine reference in one pool on three fixed arcs, so that the ratio of their core-seconds does not depend on the machine. The reference is the first method: one transient a slew with seven copies of the cell, one a load, at a 5 ps step limit and the window of the largest load, the window that the characteriser also takes.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arc
   * - slow_1p08V_125C
     - amble_fa_1
     - Y to S with X low and CI high, the full adder's slowest (a test holds it to the committed slow Liberty)
   * - fast_1p32V_m40C
     - amble_fa_1
     - CI to CO with X low and Y high
   * - typ_1p20V_27C
     - amble_inxa2_1
     - X to S with Y and CI low

For each method it prints the processes, transistor-iterations, time points and core-seconds an arc, and the ratios. It fails when a delay or slew point of the two methods differs by more than 1% and 1 ps, or an energy point by more than 1% and 0.1 fJ (under a tenth of the smallest load's C V^2, 1.44 fJ at 1.2 V). It also runs the fastest slew of each arc with windows ten times as long, and prints the largest energy that an edge still draws after the window. In the work tree of this change (2026-12-21, 13:52) the run measured:

* no point past the limits. The largest gaps were 0.71% (0.17 ps) in a fast-corner slew and 0.267 fJ (0.54%) in a fast-corner energy, and 3.77% of a small typical-corner entry (0.057 fJ);
* 6.76 times less simulator work, 9.22 times fewer time points weighted by transistors, 7.31 times fewer core-seconds and 7 times fewer processes than the reference. The method by load gave 3.51, 3.74, 3.83 and 7 in the same benchmark at 11:54;
* after the window, an edge still drew up to 0.404 fJ over nine more windows at the slow corner, 0.109 fJ at the fast and 0.768 fJ at the typical.

The CI run of fdca0e0 gave the same counts and a core-second ratio of 7.03.

The benchmark also runs every state of each arc's pin pair on the whole grid, and its probe and kept grids as the characteriser does, and fails when a written delay or slew entry lies more than 2% from the pointwise slowest of every state. Every state of its three pin pairs is kept (8 of 8, 4 of 4 and 4 of 4 single-edge grids), and the written tables equal the slowest state's exactly (``make char-bench`` in the work tree of this change, 2026-12-21, 331 core-seconds in all). The benchmark's three arcs do not exercise the pick, so ``make char-study`` (``python -m amble_carry.characterise.study``, outside CI) runs every state of every cell at every corner on the whole grid and holds the written tables of the last ``make lib`` to it, and ``doc/full_grids.rst`` gives its largest gap at each corner.

Below 8 core-seconds an arc, the next steps are fewer Newton iterations in the coarse steps (3.2 a time point against 2.4 at fine steps) and fewer steps in the input ramp, which takes most of the time points of a slow slew.
