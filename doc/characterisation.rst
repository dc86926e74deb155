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

Transients
----------

Each arc runs in one process, which holds one copy of the cell and one load capacitor on its output. The process runs one transient for every pair of the kit's seven input slews (18.6 ps to 2.507 ns) and seven loads (1 fF to 300 fF), 49 in all. Before each transient the input source and the load are altered, and the vectors of the previous transient are dropped once it is measured. The input is a straight ramp, first rising and then falling, whose 20% to 80% time is the slew. Delays are taken between the 50% points and output slews between the 20% and 80% points.

The window after each edge is the ramp plus 0.8 ns plus a settling time per pF of the largest load (22 ns at the slow corner, 11 ns at the typical and 9 ns at the fast), the same for every load of a slew. A run fails when the output is further than 1% from its rail at the end of a window.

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

* Internal energy of an edge is the charge drawn from VDD over the window, times VDD, less the leakage of the new state over the window, less the load's C V^2 on an edge where the supply charges the load. The charge that the input source delivers is not counted, because the driving cell pays for it.
* Entries can be negative. Part of the charge that a rising input pushes through the gate capacitances reaches the output and VDD, so the supply delivers less than C V^2. For amble_fa_1 of 22 sites, X rising into S with Y and CI low at 18.6 ps and 1 fF (typical corner), VDD delivered 0.31 fC, the load took 1.2 fC and the entry was -1.064 fJ. On the relaid cell of 18 sites, whose X wiring lies further from S, the same entry is +0.10 fJ. The rise and fall entries of every arc add up to a positive energy at every grid point (at least 12.4 fJ, in the tables of the run of commit 0cd4d66). ``tests/test_characterise.py`` works that one entry out from the run's own supply integral and the Liberty leakage, and ``tests/test_steer.py`` holds the runner's charge of a ramp into 100 fF to C times the capacitor's voltage within 0.01%.
* Every load of a slew shares the window of the largest load, so every entry takes in the same settling of inner nodes after its edge. Stack nodes that a transistor charges to within its threshold of a rail keep settling for microseconds, so no window of a few ns holds all of it. What an edge still draws after the window is measured by the benchmark (below): over nine more windows, up to 0.40 fJ at the slow corner, 0.11 fJ at the fast and 0.77 fJ at the typical, the largest at 0.3 pF, where the output's last 1% also settles. At every other load the larger edge drew 0.1 to 0.25 fJ, in an earlier run of the method with a 1 ns coarse limit. It stands on ``signoff/pending`` (``release:char:energy_window``).
* Pin capacitance is the charge that the input source delivers over the swing, at the fastest slew and the smallest load. ``rise_capacitance`` and ``fall_capacitance`` are its mean over the pin's arcs, and ``rise_capacitance_range`` and ``fall_capacitance_range`` its least and greatest.
* Leakage is computed at every input state from an operating point. It counts the supply and the sources that hold inputs high, so the gate current drawn through a held-high input is part of it. For amble_fa_1 in state X&Y&CI at the typical corner, 256 pW come from VDD and 222 pW through the three inputs, 477.75 pW in all.
* Every drive of a family shares one ``cell_footprint`` (amble_inxa2, amble_fa, and so on), so a resizer can swap drives.

Runs
----

Every process has its own folder under build/char/CORNER/CELL/ARC with the kit's ``.spiceinit`` and ``set num_threads=1``, because ngspice 45 starts two threads per run whatever OMP_NUM_THREADS says. An arc's process is the Python interpreter running ``steer.py`` on ngspice's shared library (/usr/local/lib/libngspice.so, or the one that NGSPICE_LIBRARY names), with the circuit in deck.sp and the commands in script.txt. The leakage decks run the ngspice program. A pool of one worker a core runs the arcs, slow and fast corners first. The characteriser prints a line with the transients done, their total and the time elapsed after every arc (49 transients). A missing or failed measure, an unreadable line, an error line, an unknown command or a non-zero exit fails the whole characterisation.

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

The work fell 1.94 times. The core-second figures come from different machines and times and are not a ratio. The benchmark's ratio against the same reference, in one pool, rose from 3.83 (method by load, 11:54) to 7.31 (steered, 13:52), 1.91 times, and was 7.03 in the CI run of fdca0e0. At 12.9 core-seconds an arc in that CI run the target of 8 is not met, and it stands on ``signoff/pending`` (``release:char:cost``).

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

Below 8 core-seconds an arc, the next steps are fewer Newton iterations in the coarse steps (3.2 a time point against 2.4 at fine steps) and fewer steps in the input ramp, which takes most of the time points of a slow slew.
