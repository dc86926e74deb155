Design review
=============

The plan of the first release was read by three reviewers before any cell was drawn. Their findings, the fix taken for each and the test or run that covers it are listed here. A test marked "not built yet" stands on ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Two contacted NMOS fingers at a 0.48 um gate pitch leave 0.095 um from contact to gate, under Cnt.f (0.11 um), so every drive-2 output stage would fail the kit's DRC.
     - high
     - Contacted gate pitch of at least 0.51 um and uncontacted of at least 0.31 um, as rule values in ``amble_carry/tech.py``. Gates leave the site grid and pins stay on it through Metal1 jogs.
     - ``signoff`` drc and abutment on every drawn cell (run in CI). ``tests/test_pcells.py`` refuses a 0.50 um contacted and a 0.30 um uncontacted pitch in MosStack. drc on the routed block is not built yet.
   * - R2
     - ngspice 45 starts two threads per run, so a pool of nproc runs oversubscribes the cores twice over.
     - high
     - ``set num_threads=1`` in ``[spice] init`` of ``signoff/amble.toml`` (done) and in every characterisation run folder's ``.spiceinit``.
     - ``tests/test_characterise.py`` counts the threads of a running characterisation ngspice in /proc and fails on more than one.
   * - R3
     - A CI pin fed straight through a transmission gate makes the carry delay depend on the upstream driver, which Liberty can't hold (356 ps in ngspice against 96 ps from tables for four stages).
     - high
     - Every input pin reaches gates only, and a transmission gate passes only a net that a static stage of the same cell drives. amble_inxa2_1 has no transmission gate.
     - ``tests/test_schematics.py`` checks every drawn cell's schematic, and the planted patch ``tests/faults/pin_on_diffusion.patch`` must fail it (the faults check of ``signoff``). ``make carry-path`` compares ngspice with OpenSTA on the routed block's carry path of sel 2 after extraction, at the typical and slow corners, and ``tests/test_carry_path.py`` holds the path to 10% and each stage to 15% (figures in ``doc/block.rst``).
   * - R4
     - Characterisation of 366 arcs at about 23 s each, with sign-off and the block, reaches 52 to 60 minutes of CI on 8 cores and far more on 2.
     - high
     - Only sensitising side states are simulated, seven loads share one transient, slow and fast corners run first. The 2-core miss stays written down in the budget. The shared transient was later replaced (R9).
     - ``.ci/run`` prints each stage's time, and the characteriser prints its transient count and core-seconds an arc.
   * - R5
     - Yosys and ABC map InXA1's CO = CI to a wire and ignore drive, so the comparison would be unfair.
     - medium
     - ``insbuf`` with sg13g2_buf_1 on wire outputs, kit cells at _2 for our drive-2 cells, energy from the cells under test only.
     - ``python -m amble_carry.compare map`` maps each drawn cell's function with Yosys and ABC against the kit's typical Liberty and puts sg13g2_buf_1 on an output that maps to a wire (``tests/test_compare.py`` holds amble_inxa1_1's CO to one). Energy comes from the supply of the cell under test only, and the drivers have supplies of their own. Leakage is read at two operating points of the cell in place, with every input low and with every input high. For a drive-2 cell each kit cell that drives an output is taken at _2 where the kit has one, and drives the output through sg13g2_buf_2 where it has none (``tests/test_compare.py`` holds both cases and the unchanged drive-1 mapping).
   * - R6
     - The compare bench measures delay on transitions that move no output, and the half adder has 12 transitions, so measures fail while the stretch rows stay green.
     - medium
     - Vector lists per cell, delay averaged where an output moves with the count printed, energy over all transitions.
     - The compare bench walks every ordered pair of each cell's own input states, averages delay only where an output moves and prints the count, and divides energy by the transitions in which some input changes (56, or 12 for the half adder). ``tests/test_compare.py`` holds a transition that moves no output out of the delay and in the energy, and a walk of four steps with two transitions to the energy per transition of a hand calculation. ``python -m amble_carry.compare check``, which ``make test`` runs after ``signoff run``, fails when a compare figure of a drawn cell is missing from the run's report.json or from the post logs beside it.
   * - R7
     - InXA3 returns 2^NAB - 1 at A = B = 0, not 1, and InXA2 with CI low is an exact half adder (ER = 0 at NAB 1).
     - medium
     - The plan's sentence is corrected, and MRED keeps max(R, 1) with that pair's share printed.
     - The error model and its cases are not built yet.
   * - R8
     - A width target of 10 sites can't hold for drive-2 cells.
     - medium
     - Targets per drive, kept as targets and not limits.
     - The datasheet's width column (``doc/cells.rst``). amble_inxa2_1 is 15 sites against its target of 12 and amble_fa_1 is 18 against 18 (19 and 22 before the relayout that closed the Activ break); amble_inxa3_1 is 12 against 12, amble_inxa1_1 22 against 12 (the datasheet gives why) and amble_ha_1 13 against 10. The kit equivalent's area is not in the datasheet yet.

Review of the second plan
-------------------------

After the first two cells landed, the plan changed in characterisation cost, in the pin and diffusion rows of the row template and in the block's density. One reviewer read the change. The rows covered so far are listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Splitting the shared deck of seven loads into one transient a load gives only 1.5 to 2.5 times less work, because the 1 fF load needs the fine step over its whole window.
     - high
     - Each load's transient has its own window and step limit, and every transient of an arc runs in one ngspice process. Inner-node switching is caught by a tighter charge tolerance instead of a short step for every load.
     - ``make char-bench``, run by ``.ci/run``, runs both methods side by side on three fixed arcs, prints the ratios and fails on a table point past its limit. On commit 0cd4d66 the work ratio was 3.82 and the core-second ratio 4.34, so the row ``release:char:work`` stood on ``signoff/pending``. The steered method of R13 brought the work ratio to 6.76 on the same benchmark (work tree of that change, 2026-12-21), and the row is gone.
   * - R10
     - Time points leave out ngspice's start-up of about 0.32 s, so a method of one process a load would look cheap while spending 12 minutes on starts.
     - medium
     - The characteriser counts the processes it starts beside the transistor-iterations, and the transients of an arc share one process (96 processes for 90 arcs, against 636).
     - The characteriser's cost lines in ``make lib`` and the benchmark's process ratio, both printed by ``.ci/run``. ``tests/test_characterise.py`` holds the count reader to a missing and a garbled report.
   * - R11
     - The pin row asked for reach on the stock 0.42 um Metal2 grid only, while the block flow keeps 0.48 um tracks, so a pad could meet the one and miss the other.
     - medium
     - Pin tracks at x = k * 0.48 um, and every pad also meets the stock grid.
     - ``tests/test_pin_access.py`` counts the placements from the LEF on both grids, in R0 and MY, and holds every drawn pin to the bar. The relaid cells have flat input pads, and output bars that hold a whole Via1 on the 0.48 um track next to the cell's side with room beside them, and every pin of both lands at all seven stock offsets and on the 0.48 um grid in R0 and MY. The stick compiler requires each flat pad to reach 0.48k ± 0.12 um with a Via1 (``tests/test_stick.py``).
   * - R12
     - The rule that no output pin drives a gate inside the cell still allowed a net feeding CO through a transmission gate to drive the S stage too. With inv_1 stages, X to S rose in 116 ps at 1 fF on CO and 376 ps at 300 fF, so STA would be out by up to 3.2 times.
     - medium
     - A net that reaches an output through a transmission gate drives nothing else in the cell.
     - The schematic check refuses every output whose channel-connected stage has a gate tied to a rail or an inner node that drives a gate (R17), so R12's failing case is refused, and the planted patch ``tests/faults/pass_output_net_drives_a_stage.patch`` (CO through a transmission gate from a net that also drives the S stage) shows it. The plan no longer allows a transmission gate straight into an output pin (R17), so the patch stays. The rule that no output pin drives a gate inside the cell holds with its own planted patch, ``tests/faults/output_drives_a_gate.patch``.

Review of the third plan
------------------------

After all ten cells landed, the plan gained targets against the kit's gates, a budget for CI in core-seconds, a section on using the cells in a block and an outline of the next release. One reviewer read the change. The rows covered so far are listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - At 8 core-seconds an arc the first release's 366 arcs take 2,928 core-seconds, and CI reaches 5,828 of its 6,000. The next release's cells come to about 220 arcs a corner at each drive (the exact 4:2 compressor alone 126, with twice amble_fa_1's devices), 1,320 arcs at two drives, 10,560 core-seconds at 8 an arc, 1.8 times the whole budget.
     - high
     - 8 core-seconds an arc is a first step. Before the next release is filed, its review picks from the measured cost: about 2.5 core-seconds an arc for the whole library, or one arc per pin pair and sense for cells with more than three inputs (slowest side state from a coarse grid, dropped ``when`` arcs listed), or drive 1 only for the wide cells.
     - The step is steered through ngspice's shared library: fine only while the input ramps and the output moves, coarse in the quiet parts of each window (``doc/characterisation.rst``, Transients). ``make char-bench``, run by ``.ci/run``, holds every table point of the three fixed arcs to the 5 ps reference and prints the ratios: 6.76 in transistor-iterations and 7.31 in core-seconds in the work tree of that change, against 3.51 and 3.83 for the method by load in the same benchmark. The whole characterisation took 1.052e6 transistor-iterations an arc against 2.04e6. ``.ci/run`` prints the core-seconds an arc of the characterisation and the CPU of the whole run: 12.9 core-seconds an arc in the CI run of fdca0e0, so the 8 core-seconds target stands on ``signoff/pending`` (``release:char:cost``).
   * - R14
     - A larger step cap does not hold delay within 1 ps: on amble_ha_1 and its kit equivalent, 15 ps kept 93% of 28 output edges within 1 ps of a 1 ps run and 20 ps 64%, while the best single edge was off by 0.05 ps, so one transition can't justify a cap.
     - high
     - Fine steps only where outputs move, every output edge of one deck held to a 1 ps run, a large cap of its own for the swing deck, and one deck per cell family.
     - The compare deck takes a charge tolerance of 1e-17 C, so that the extracted capacitors hold the step short where a node moves, and steps of up to 1 ns elsewhere. ``tests/test_compare.py`` runs the half adders' deck at that setting and at 1 ps steps and holds all 56 output edges that the delays read within 1 ps. ``python -m amble_carry.bench_step`` does the same for every family at -40, 27 and 125 C, and for the swing deck against 10 ps steps at every corner and temperature (``doc/bench_step.rst``). Each family has its own swing and compare deck (``benches/swing_fa.sp``, ``benches/compare_fa.sp`` and so on) and its own two benches in sign-off, and the tests and the study build their decks with the same function. The spec check took 643 core-seconds and 110 s on 8 cores (``signoff run --only spec`` on the work tree of 9c9b490 with these changes, 2026-12-21), against 1,275 core-seconds and 398 s with one deck for every family.
   * - R17
     - Admitting any static stage at an output, with the transmission-gate output gone, would make the planted R12 patch a legal two-high stack, and a drive test that sums widths a row counts a two-high stack of 0.74 um NMOS as 1.48 um. The check of today refuses every output that is not an inverter, which would also refuse the mirror-stage output of a carry-chain cell.
     - medium
     - Outputs stay inverters until the first cell with a complex-gate output. That cell brings the definition: the channel-connected devices between pin and rails, no gate tied to a rail, no inner node reaching a gate or another stage, and each series path at least its depth times inv_1's width. The allowance of a transmission gate straight into an output pin is withdrawn.
     - amble_inxa3_1's S is the first complex-gate output, and the check now takes an output's stage as its channel-connected devices between the pin and the rails (``amble_carry/schematics/check.py``, Datasheet, Pins). An inverter stage holds at least the drive times inv_1's widths in each row, and every device of a complex stage, its parallel fingers summed, at least the drive times inv_1's device of its type, as the fourth plan words the rule. ``tests/test_schematics.py`` holds a mirror stage at the pin at inv_1's widths, which passes, and 5 nm under them in either row, which fails. A NAND's two-high NMOS stack fails at 0.37 um and at 0.735 um a device and passes at 0.74 um, a gate tied to a rail, an NMOS on VDD, a stage without a path to VDD, an inner node that drives a gate and an inner node that is a port each fail, and a mirror stage at drive 2 passes as two fingers a device and fails as one. The planted patch ``tests/faults/pass_output_net_drives_a_stage.patch``, now on the new amble_inxa3_1, still fails the check, on the transmission gate's gates tied to the rails.
   * - R18
     - amble_ha_1's kit equivalent is 13 sites (sg13g2_and2_1 5, sg13g2_xor2_1 8), so an area ratio of 0.75 needs 9 sites, while the width target was 10. amble_inxa3_2's target of 18 sites was 0.86 of its kit equivalent's 21.
     - low
     - Width targets in sites from each kit equivalent's width, 0.75 of it rounded down, with amble_ha_1 at 10 sites (0.77) because a half adder that shares one NAND between S and CO needs about 10 gate columns.
     - The compare bench's area ratios (``doc/compare.rst``, with the table of every cell against the targets) and the LEF widths, reported again in each redesign issue's closing note.

Review of the fourth plan
-------------------------

After the benches and the characteriser were cut, the plan changed in five places and gained the next release's first cells. One reviewer read the change against the committed Liberty tables. The rows covered so far are listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - One side state picked at the grid's four corner points fails the arcs check inside the grid. At the fast corner amble_inxa1_1's X to S rising had !Y&CI slowest at 18.6 ps and Y&CI slowest at 2.507 ns, and either alone was up to 27.5% below the pointwise slowest (98.1 against 135.3 ps at 96.6 ps and 1 fF).
     - high
     - Every state runs a probe on a 3 by 3 sub-grid, and every state that is the slowest or within 5% of the slowest in delay at any probe point runs the whole grid. The written delay and slew tables are the pointwise slowest of those grids. A pick by delays alone left slew tables up to 66.5% low (amble_ha_2 Y to S falling at 2.507 ns and 1 fF), so a state with the slowest slew at any probe point runs the whole grid too (``doc/characterisation.rst``, Arcs).
     - ``tests/test_full_grids.py`` holds the pick (two states in both orders, a state slowest at one point only, a state 4.9% and one 5.1% below the slowest, a state with the slowest slew at one point, missing and garbled probe figures) and the written table as the pointwise slowest of the kept grids, with each of two states slowest in a different corner. ``make char-bench``, run by ``.ci/run``, holds the written tables of its three pin pairs to the pointwise slowest of every state's whole grid within 2%. ``make char-study`` does the same for every cell at every corner, outside CI: the largest gap was 1.52% (fast corner, amble_inxa1_2 X to S falling slew), 1.11% (typical) and 0.86% (slow) in its run of 2026-12-21 on the clean clone of 6fb73b4 (``doc/full_grids.rst``). In the clean-clone CI of 6fb73b4 the benchmark's written tables equalled the slowest state's, every state of its three pin pairs being kept.
   * - R22
     - Between the landing of a changed lock and the landing of the project's copy, every CI run fails the lock check, and a copy of the new lock without the family benches fails the rows whose bench is missing.
     - low
     - The copy of the lock lands with the family benches, in one commit, and the clean-clone CI runs with a copy of shared/ beside the clone.
     - The lock check of ``signoff run`` passed (2 of 2 items) in a sign-off run on the clean clone of 6fb73b4 with a copy of shared/ beside it, and it runs in every clean-clone CI with shared/ beside the clone.
   * - R23
     - Dropping the ``when`` arcs leaves each pin pair with the slowest state's tables only, and OpenSTA takes the least arc of a pin pair for hold. In the typical Liberty, amble_inxa2_2's X to S rising takes 251 ps in its slowest state and 84 ps in its fastest (at 18.6 ps and 1 fF), so hold analysis through our cells would be optimistic by up to three times.
     - high
     - Every sensitising state keeps its ``when`` arc, with its power, on the probe's 3 by 3 sub-grid (templates ``TIMING_DELAY_3x3`` and ``POWER_3x3``).
     - ``tests/test_full_grids.py`` holds each ``when`` arc's sub-grid values to its state's probe, and the committed Liberty to ``when`` arcs on the sub-grid only. signoff's arcs check simulates every ``when`` arc at every corner in ``make test``: 6,282 of 6,282 items passed in the sign-off run on the clean clone of 6fb73b4, with the liberty, logic and rebuilt checks.
