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

Each arc runs in one ngspice process, which holds one copy of the cell and one load capacitor on its output. The process runs one transient for every pair of the kit's seven input slews (18.6 ps to 2.507 ns) and seven loads (1 fF to 300 fF), 49 in all. Before each transient the input source and the load are altered, and the vectors of the previous transient are dropped once it is measured. The input is a straight ramp, first rising and then falling, whose 20% to 80% time is the slew. Delays are taken between the 50% points and output slews between the 20% and 80% points.

Every transient has a window and a step limit of its own load:

* The window after each edge is the ramp plus 0.8 ns plus a settling time per pF of the load (22 ns at the slow corner, 11 ns at the typical and 9 ns at the fast). A run fails when the output is further than 1% from its rail at the end of a window.
* The step limit is 5 ps plus 150 ps per pF of the load, and at most 15 ps. The output of the smallest load switches in about 25 ps even behind the slowest ramp, so it keeps the 5 ps step. A step tied to the input ramp gave output slews up to twice too long.
* The charge tolerance of the truncation error is 1e-19 C. The kit's PSP transistors add nothing to the truncation error, and the extracted wiring capacitors hold far less charge than the default tolerance of 10 fC, so without it nothing shortens the step while an inner node switches. With a 50 ps limit at 0.3 pF and the default tolerance, the fast-corner internal energy of amble_fa_1 CI to CO was 10% high. At 50 ps with the tighter tolerance, amble_inxa2_1 X to S at the typical corner was still 0.25 fJ off, which set a 20 ps limit. On the relaid amble_inxa2_1 of 15 sites, 20 ps left three large-load points of that arc's rise energy 0.10 fJ off the first method's, past the benchmark's bar, and 15 ps brings the largest gap to 0.085 fJ. A 10 ps limit gave 0.046 fJ at a work ratio of 2.90, and 5 ps no gap past the bar at a ratio of 1.85 (the same benchmark, run on one machine in one session).

.. list-table:: Step limit and window after the ramp at the slow corner
   :header-rows: 1

   * - load
     - step limit
     - window after the ramp
   * - 1 fF
     - 5.15 ps
     - 0.82 ns
   * - 64.8 fF
     - 14.7 ps
     - 2.23 ns
   * - 300 fF
     - 15 ps
     - 7.40 ns

Power and capacitance
---------------------

* Internal energy of an edge is the charge drawn from VDD over the load's window, times VDD, less the leakage of the new state over the window, less the load's C V^2 on an edge where the supply charges the load. The charge that the input source delivers is not counted, because the driving cell pays for it.
* Entries can be negative. Part of the charge that a rising input pushes through the gate capacitances reaches the output and VDD, so the supply delivers less than C V^2. For amble_fa_1 of 22 sites, X rising into S with Y and CI low at 18.6 ps and 1 fF (typical corner), VDD delivered 0.31 fC, the load took 1.2 fC and the entry was -1.064 fJ. On the relaid cell of 18 sites, whose X wiring lies further from S, the same entry is +0.10 fJ. The rise and fall entries of every arc add up to a positive energy at every grid point (at least 12.4 fJ, in the tables of the run of commit 0cd4d66). ``tests/test_characterise.py`` works that one entry out from the deck's own supply integral and the Liberty leakage.
* The window ends once the output has settled. The slow settling of inner stack nodes after it is left out, which moves an entry by up to 0.32 fJ (1.48%) at the slow corner against the window of the largest load that the first method used (``make char-bench`` on commit 0cd4d66).
* Pin capacitance is the charge that the input source delivers over the swing, at the fastest slew and the smallest load. ``rise_capacitance`` and ``fall_capacitance`` are its mean over the pin's arcs, and ``rise_capacitance_range`` and ``fall_capacitance_range`` its least and greatest.
* Leakage is computed at every input state from an operating point. It counts the supply and the sources that hold inputs high, so the gate current drawn through a held-high input is part of it. For amble_fa_1 in state X&Y&CI at the typical corner, 256 pW come from VDD and 222 pW through the three inputs, 477.75 pW in all.
* Every drive of a family shares one ``cell_footprint`` (amble_inxa2, amble_fa, and so on), so a resizer can swap drives.

Runs
----

Every ngspice process has its own folder under build/char/CORNER/CELL/ARC with the kit's ``.spiceinit`` and ``set num_threads=1``, because ngspice 45 starts two threads per run whatever OMP_NUM_THREADS says. A pool of one worker a core runs the arcs, slow and fast corners first. The characteriser prints a line with the transients done, their total and the time elapsed after every arc (49 transients). A missing or failed measure, an unreadable line, an error line or a non-zero exit of ngspice fails the whole characterisation.

A run has no time-out. ngspice 45 offers no limit on the count of time points or iterations of a transient (it answers ``option itl5`` with "currently unsupported"), and a limit in seconds would depend on the machine. Each time point is still held to ngspice's default of ten iterations (ITL4), after which the step is cut, and a step below the minimum ends the run with an error. CI's own bound ends a hung run.

Cost
----

The characteriser counts its own work in figures that do not depend on the machine:

* simulator work, the Newton iterations of each process (ngspice's ``rusage`` report, "Total iterations", summed over its analyses) times the transistors that each iteration evaluates (copies of the cell times the transistors of its extracted netlist). Every iteration loads every transistor's model, and in one deck of the first method (slow corner, amble_fa_1 X to S with Y and CI low, 2.507 ns) loading took 19.9 s of the 22.6 s of analysis;
* time points, from the same report. They are printed but not used as the cost, because a time point takes one or several iterations. Weighted by the transistors, time points fall 4.11 times on the benchmark's arcs, but iterations only 3.82 times, because the longer steps of the method by load take more iterations each;
* ngspice processes started, each of which costs about 0.32 s before its first time point.

It also prints the CPU seconds of its ngspice processes (user and system time of each child) and the wall time. These depend on the machine and are never gated. The characterisation of both drawn cells at the three corners (90 arcs) measured, on one 8-core machine of this project:

.. list-table::
   :header-rows: 1

   * - figure
     - first method, commit 3f9208a
     - by load, commit 0cd4d66
     - ratio
   * - transients
     - 630, seven copies each
     - 4410, one copy each
     -
   * - ngspice processes
     - 636
     - 96
     - 6.6
   * - transistor-iterations an arc
     - 7.19e6
     - 1.88e6
     - 3.83
   * - time points an arc
     - 1.76e4
     - 2.97e4
     -
   * - core-seconds an arc
     - 88.9
     - 19.5
     - 4.56
   * - wall time with 8 workers
     - 1011 s
     - 228 s
     -

At 19.5 core-seconds an arc, the 366 arcs of the first release take 14.9 minutes on 8 cores and 59.6 minutes on 2. The CI runs of commits 7c2f6af, fbe8c07 and efaa567 measured 21.4, 21.8 and 20.8 core-seconds an arc (242 s to 254 s with 8 workers), which project to at most 16.6 minutes on 8 cores and 66.4 on 2. The counts of simulator work, time points and processes were the same in every run. With the 15 ps step limit and three drawn cells (126 arcs, 135 processes), a run in the work tree of this session took 362 s with 8 workers, 22.3 core-seconds an arc and 1.84e6 transistor-iterations an arc, which projects to 17.0 minutes on 8 cores and 68.0 on 2. With four drawn cells (165 arcs, 177 processes) a later run of the same session took 400 s, 19.1 core-seconds an arc and 1.98e6 transistor-iterations an arc.

Benchmark
---------

``make char-bench`` (``python -m amble_carry.characterise.bench``), which ``.ci/run`` calls, runs both methods side by side in one pool on three fixed arcs, so that the ratio of their core-seconds does not depend on the machine:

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

For each method it prints the processes, transistor-iterations, time points and core-seconds an arc, and the ratios. It fails when a delay or slew point of the two methods differs by more than 1% and 1 ps, or an energy point by more than 1% and 0.1 fJ (under a tenth of the smallest load's C V^2, 1.44 fJ at 1.2 V). Energy is compared over the same window, which the first method's deck also integrates for every copy, so that the comparison sees the step and not the window. The effect of the window is printed apart. On commit 0cd4d66, with a 20 ps step limit, the run measured:

* no point past the limits. The largest gaps were 1.45% (0.29 ps) in a fast-corner slew and 0.069 fJ in energy;
* 3.82 times less simulator work, 4.34 times fewer core-seconds and 7 times fewer processes. The CI runs of commits 7c2f6af, fbe8c07 and efaa567 gave the same counts and 4.21, 4.39 and 4.05 times fewer core-seconds;
* energy moved by the window up to 0.32 fJ (1.48%) at the slow corner and 0.18 fJ (11%) for a 1.6 fJ entry of amble_inxa2_1 at the typical corner.

On the relaid cells, with the 20 ps limit, three energy points of amble_inxa2_1 X to S passed the limit (0.102 fJ, in the CI run of commit 57e76f4, which failed). With the 15 ps limit the run in the work tree of this session measured:

* no point past the limits. The largest gaps were 1.39% (0.27 ps) in a fast-corner slew and 0.085 fJ (5.9% of a small entry) in amble_inxa2_1's rise energy;
* 3.51 times less simulator work, 3.94 times fewer core-seconds and 7 times fewer processes;
* energy moved by the window up to 0.31 fJ (1.43%) at the slow corner and 0.195 fJ (8.4%) in amble_inxa2_1 at the typical corner.

The work ratio misses the factor of four asked of the method, and the window's energy effect misses the 1% against the first method. Both stand on ``signoff/pending``, with the projection for a 2-core machine, on which characterisation alone would take about an hour.
