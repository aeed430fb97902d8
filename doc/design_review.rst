Design review
=============

The findings below come from the design review of the first-release plan, from a second set
of cases read from the plan and the specification, and from a third review of the array,
calibration and budget plan, from a fourth review of what had landed, from probes of the
write and the read load on the extracted array, from a size change made as a new user would
make it, from that size change followed through to a sign-off verdict, and from the macro probed
in a user's sequences and extracted with resistance. Each is a concrete case that the plan would
have got wrong, with the fix that the plan now carries and the test or run that covers it. Where
the part is not built yet, the last column names the step of the order of work that adds the
cover, and the finding stands as a row of ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration before any write: the replica latches start metastable, XRWA conducts, no code
       holds, the FSM and the sweep both answer 3, and the match passes with the read delay
       measured at code 3.
     - high
     - The FSM writes every row first through the bench mux. ``cal_done`` and ``cal_fail`` are
       printed and bounded by goals, and the sweep answers 4 when no code holds.
     - Calibration bench from power-up without ``.ic`` at every corner (step 5, pending).
   * - R2
     - An all-ones replica leaks about 20 pA, so code 0 holds at every corner and a calibration
       stuck at 0 passes unnoticed.
     - high
     - The calibration bench adds four cases in which a bench current source drains the replica
       RBL, sized for the expected codes 1, 2, 3 and none, and ``code_mismatch`` is the worst
       case. The FSM fault reports the code plus one and rebuilds with ``make cosim``.
     - Calibration bench cases and the FSM fault caught by spec:cal_match (step 5, pending).
   * - R3
     - A short transient hold lets a cell survive far below its true retention voltage, because
       pA on about 1 fF moves Q only millivolts per microsecond.
     - high
     - The retention voltage is found in DC: the lowest supply at which the smaller lobe of the
       hold butterfly is above zero, by bisection. A continuation sweep of the supply is the second
       method at every corner (see R12). Where the DC figure moves with gmin, at -40 degC, a hold
       of 10,000 s is the second method (see R14).
     - The drv bench at five corners and over 40 mismatch samples, rows drv and drv_mc of
       ``signoff/sram8t.toml``, and the row drv_methods at five corners.
   * - R4
     - Summing source currents cancels the write-access leak into a WBL source at 0 V.
     - medium
     - Leakage is the static power delivered by every source divided by VDD, and the current
       delivered at VDD must equal the current sunk at 0 V within 1 %.
     - The leakage bench, rows leak_q0 and leak_q1, and the tests in which a resistor from a
       VDD source into a 0 V bit-line source reads V/R and a balance 1 % apart fails.
   * - R5
     - The first plan needed about 180 core-minutes against the 60-minute limit on 2 cores.
     - high
     - About 100 core-minutes in all, the array extracted with ``parasitics = "c"``, Liberty
       characterised outside CI, and each configuration's time printed.
     - ``make signoff`` prints the wall time and core-minutes of each configuration.
       ``doc/budget.rst`` gives the rf8x8 configuration's checks on 2 cores (run
       rf8x8-2026-12-24b: 0.46 core-minutes in all, against a share of 5).
   * - R6
     - ngspice's default step limit turns a long transient into about a million points, past
       the run's time-out and memory.
     - high
     - Every transient sets its maximum step and saves only the nets it measures. The retention
       voltage is found in DC, and the gain cell's retention uses a 1 us maximum step.
     - The bitcell benches run in DC only. The transient benches come with steps 3 to 8.
   * - R7
     - "Sense output" named two nodes, so the keeper could be wired to Q and fight a read of 0.
     - medium
     - SENSE_N is a named port of both col_sense and col_keeper.
     - LVS of col_sense and col_keeper, and of rf8x8_col and rf8x8 against their generated
       schematics, in ``signoff/rf8x8.toml`` (run rf8x8-2026-12-24b); the keeper bench closes the
       loop through SENSE_N.
   * - R8
     - The logic check on the views could drive two RWLs at once, a read and a write of one row,
       and code 3 at fs, none of which the plan defined.
     - medium
     - The models configuration declares the legal inputs and the precharge, the Verilog gives x
       on a same-row read and write, and the code-3 keeper is bounded against the read stack.
     - The keeper bench bounds the code-3 keeper current at half the supply to 0.3 of the read
       stack's at every corner (row keeper_code3). The read bench gives the delay at code 3 at
       every corner, bounded at 1.5 ns by the stretch row read_delay_all (0.60 to 0.99 ns, run
       rf8x8-2026-12-24c). The views configuration (step 7) is pending.
   * - R9
     - A read assist narrowed in the sizes fails no row: the read meets 1.5 ns with a wide margin.
     - medium
     - That fault is dropped. The narrowed read assist is planted in the layout, where LVS
       catches it, and a goal bounds the read current at ss.
     - The fault narrow_read_assist, caught by lvs. The read_current bench at every corner and a
       goal that bounds it at ss from below at the hand value less 10 % (54.35 uA by hand, so
       48.91 uA).
   * - R10
     - Bench nets named after bus pins make ngspice's ``.control`` fail to find the vector.
     - low
     - Bench nets carry no brackets. The macro's own pins keep bus names in the views.
     - Every rf8x8 bench. The read-path decks are typed out by ``benches/rf8x8/decks.py``, and a
       test finds no bracket in their nets (run rf8x8-2026-12-24c). The calibration and pattern
       benches are pending.
   * - R11
     - The first work item bundled the whole library, four configurations and the benches.
     - medium
     - The first issue takes sram8t through DRC, LVS and extraction only.
     - The sign-off of sram8t in CI: drc, lvs and pex pass, and every spec row is pending.

Second review
-------------

These cases came from reading the plan and the specification. Each part is still unbuilt, so no
simulation was run for them. Each rule below belongs to the part's description and is a row of
``signoff/pending`` until the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At code 0 no keeper leg is on. A read of 1 held with PRE_N and RWL high leaves RBL
       floating, and leakage pulls it through the sense trip point after about a millisecond,
       while the Verilog holds Q forever.
     - high
     - col_keeper gets a weak leg gated only by SENSE_N, on at every code and sized above the
       worst column leakage. KT adds legs to it.
     - The keeper bench holds a read of 1 in DC on a column whose eight cells all store 0, with
       the weak leg alone, at every corner (rows keeper_hold and keeper_hold_q). The array's own
       row, long_hold, holds Q and RBL at 1.80 V in the operating point of the extracted macro
       with seven rows storing 0, at every corner (run rf8x8-2026-12-24c).
   * - S2
     - The calibration mux leaves D with the user, so D held at FF fills the data columns with
       ones and the replica is tested without coupling. At ``cal_done`` the mux also hands KT
       back, and a user side that drives 0 undoes the calibration.
     - high
     - The FSM drives D to 0 until ``cal_done`` and keeps driving KT with the chosen code after
       it. Only PRE_N, the word lines and D are handed back.
     - Calibration bench with D held at FF and the user's KT at 0 (step 5, pending as
       rf8x8:spec:cal_handover).
   * - S3
     - The Liberty constrains only D against the falling WWL, so a WWL pulse shorter than the
       write time, a PRE_N pulse too short to restore RBL, and RWL overlapping PRE_N low all pass
       timing analysis.
     - medium
     - Minimum pulse widths for WWL high and PRE_N low, and RWL constrained to rise after PRE_N
       rises and to fall before PRE_N falls, characterised like the other arcs.
     - The views configuration (step 7, pending as rf8x8_views:liberty).
   * - S4
     - The behavioural Verilog returns the stored word on a second read without a precharge,
       where the circuit keeps the discharged bit lines and reads 0.
     - medium
     - Each RBL is modelled as state: set while PRE_N is low, cleared while PRE_N and an RWL are
       high on a stored 0, and Q follows it.
     - A logic vector with two reads and no precharge between them (step 6, pending as
       rf8x8_views:verilog).

Review of the changed plan
--------------------------

These findings come from the review of the plan after the first layout, in which the retention
method changed. R12 was found on the extracted cell. D1 to D4 belong to later steps and stand in
``signoff/pending`` until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A DC continuation sweep of VDD from a held value at sf jumps on its first step to the
       metastable point (Q = 0.664 V, QB = 0.669 V at 1.795 V) and reports a retention voltage of
       1.795 V while the butterfly is wide open.
     - high
     - The retention voltage is the butterfly bisection. The continuation is the second method
       at every corner, and a point with Q and QB within VDD/4 while the butterfly is open is reported as a
       convergence failure. The jump was reproduced: it follows a release from a nodeset, and a
       cell held for three sweep points before its release follows its branch.
     - The drv bench prints both methods at every corner (0.412 V and 0.415 V at sf in run
       sram8t-2026-12-24d, row drv_methods at most 10 mV, largest difference 3.0 mV at ss). ``tests/cases/drv_metastable_jump.txt`` is a sweep
       recorded on the extracted cell that reproduces the jump, and its test expects a
       convergence failure.
   * - D1
     - The "none" drain case makes a correct calibration bench fail, and a drain source with its
       nodes swapped passes, because the sides are compared only with each other.
     - high
     - The FSM's answer counts as 4 when ``cal_fail`` is raised, and each drain case must equal
       the code it was designed for.
     - Calibration bench at five corners (step 5, pending as rf8x8:spec:cal_match and the drain
       case rows).
   * - D2
     - ``cal_handover`` cannot fail when the replica chooses code 0, and a lost D mux during the
       fill passes because the pattern test writes before it reads.
     - medium
     - ``cal_handover`` runs on the drain case designed for code 2 with the user's KT held at 1,
       and every data row is read back after ``cal_done``, before any user write.
     - Calibration bench rows cal_handover and fill_readback (step 5, pending).
   * - D3
     - A read of 1 held at code 0 while D falls could couple RBL below the sense trip, and no row
       moves D during a read.
     - low
     - A transistor-level row at every corner in which a column holds a read of 1 while its D
       falls, alone and with a write to another row.
     - rf8x8 row read_disturb: the least Q is 1.7998 V at every corner and the least RBL 1.7967 V
       (row read_disturb_rbl, at sf), with D falling alone and during a write of 0 over a 1 in the
       next row (run rf8x8-2026-12-24g; see P1 for the held-read window). The views' vectors come
       with step 7 (pending).
   * - D4
     - The Verilog's RBL state is never compared with the transistors in the case it models, a
       second read without a precharge.
     - medium
     - The pattern vectors read row 0 at 00 and then row 1 at FF without a precharge, and the
       mirror of that, in Icarus and at transistor level.
     - Pattern bench and the Icarus run (step 6, pending).
   * - D5
     - pfet_01v8_hvt at W = 0.42 um stops every ss run for L of 0.45 to 0.6 um and gives several
       times the tt current at ss for L = 0.40 um.
     - medium
     - ``agotile/tech.py`` refuses each model and size window in which a corner fails to load or
       the on-current does not order ss < tt < ff, from a committed scan.
     - ``design/model_scan.py`` (2,382 ngspice runs with the BSIM4 parameter checks on) wrote
       ``agotile/model_windows.tsv``: 19 windows of pfet_01v8_hvt at ss or ff, and nfet_01v8
       under 0.42 um, which has no model bin. ``tests/test_model_windows.py`` refuses a size inside
       a window and accepts one just outside. Every size of sram8t and the write-access fault's
       0.42/0.60 um are accepted. Note that the sign-off's simulations set ``ng_nomodcheck``, so
       a size in a window would run there with wrong currents and no error. The periphery added
       pfet_01v8 and its own sizes, and the scan ran again over them (2,718 runs): pfet_01v8 has
       no window, and every periphery size is accepted.

Third review: the array, calibration and budget plan
----------------------------------------------------

These findings come from the review of steps 4 to 7 before the tiling. The reviewer probed a
hierarchical netlist of the extracted cells at 27 degC and 1.8 V. G1 was found by a probe of the
retention bench at the crossings and is repaired. T1 to T3 belong to the calibration and budget
steps, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The calibration bench as first planned simulates about 2.2 us per corner, about 9.5
       minutes per corner on the array, and the FSM fault doubles it: about 95 core-minutes, the
       whole suite's budget.
     - high
     - One fill per case, the sweep's four codes as successive trials in one transient, the drain
       cases on the extracted column cell ``rf8x8_col``, a 50 ps step for long transients, a
       tt-only row ``cal_match_tt`` for the FSM fault, and a budget table from a named 2-core run.
     - ``doc/budget.rst``, started from the 2-core run rf8x8-2026-12-24b of the tiling and
       extended by each later step, and the calibration bench (step 5, pending as
       rf8x8:spec:cal_match).
   * - T2
     - Drain levels taken from the keeper bench's currents (RBL at half the supply, SENSE_N
       grounded) miss the hold currents with SENSE_N closed through col_sense by about a
       quarter, so a correct design fails drain_code2, drain_code3 and cal_handover.
     - high
     - The levels come from a DC sweep of RBL with SENSE_N closed through col_sense in the same
       session. Each drain sits at the geometric mean of the neighbouring codes' hold currents,
       the none case at 1.3 times code 3's, with a hold window of about 60 ns.
     - Calibration bench rows drain_code1 to drain_none at five corners (step 5, pending).
   * - T3
     - A trial depends on the one before it: after a failed trial SENSE_N recovers slowly, so a
       short precharge starts the next code with its keeper off, and the FSM and a sweep started
       from a fill disagree.
     - medium
     - Each precharge lasts until SENSE_N is below 10 % of VDD and at least 4 ns, the sweep runs
       its codes in the FSM's order in one transient, and the Liberty PRE_N to Q arc carries the
       recovery.
     - Calibration bench row precharge_recovery (step 5, pending); the Liberty PRE_N arc (step 7,
       pending as rf8x8_views:liberty).
   * - G1
     - The retention bench kept ngspice's default gmin of 1e-12 S. At ss and -40 degC the
       bisection read 0.528 V, where the cell holds both values at 0.31 V, and the worst cold
       case, sf at -40 degC, was never run.
     - medium
     - Every DC bench sets gmin to 1e-15 S, and the butterfly's forcing resistors are switched
       off at 1e18 Ohm. The retention bisection checks that the butterfly is open at every 25 mV
       from 5 mV to 200 mV above its figure and at the full supply. The crossings run the
       retention bench at all five processes at -40 degC with 1.8 V and at 125 degC with 1.62 V,
       and again at 1e-16 S. Probing the cold butterflies also showed a third stable point between
       the two values, whose lobe had been counted as a stored value's, so the lobes are now those
       of the two stored values only.
     - ``tests/test_benches.py`` checks that every DC deck and the circuit that each command loads
       carry gmin at 1e-15 S, that the check refuses a butterfly closed above the figure, and that
       a third stable point's lobes are not counted. The recorded bisection at ss and -40 degC with
       the default gmin is not refused by the check, a listed miss in ``tests/misses.md``.
       ``doc/crossings.rst`` (run crossings-2026-12-24d) gives the retention voltage at the ten
       crossings, worst 0.464 V at sf and -40 degC, unchanged at 1e-16 S. At tt, ss and fs with
       -40 degC it moves with gmin; R14 found that the 1 s hold at 0.31 V was too short, and the
       hold transient of R14 settles tt and ss, while fs stays in ``signoff/pending``.

Fourth review: what had landed
------------------------------

These findings come from a review of the landed work as a new user would meet it: the README's
commands on a clean clone with an empty HOME, and probes of the cold retention by transient on
the extracted sram8t.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - On a clean clone with an empty HOME, ``make`` stopped at its figures target:
       ``signoff sim signoff/sram8t.toml drv --corner tt`` judged the row drv_methods at tt,
       where the continuation sweep did not run, and exited non-zero. CI ran only ``make test``,
       so it stayed green.
     - high
     - The drv bench runs the continuation sweep at every corner (not in the mismatch samples or
       the gmin study), and drv_methods is judged at all five corners. ``.ci/run`` runs ``make``
       and then ``make test`` and fails if either fails.
     - ``.ci/run`` on a clean clone with an empty HOME. ``tests/test_make.py`` applies
       ``tests/cases/make_fails_at_tt.patch`` (a write-access device too weak, write margin
       0.178 V at tt) to a copy and expects ``make figures`` to fail with the row wmargin missed
       at tt. Run sram8t-2026-12-24d gives drv_methods at every corner, at most 3.0 mV.
   * - R14
     - The hold of 1 s behind G1 was short: at ss and -40 degC a stored 1 at 0.34 V still read
       0.258/0.015 V after 1 s and had crossed after 100 s. The three cold crossings whose DC
       figure moves at 1e-16 S had no second method that does not lean on gmin, and a restore
       ramp crossed in one time step ends at the metastable point or flipped.
     - medium
     - The bench drv_hold: four copies (each value, WBL at 0 and at VDD) ramped down in 100 s,
       held 10,000 s, judged at the end of the hold, and restored in 100 s with a 1 s maximum
       step; bisection to 5 mV in nine steps; the figure checked with a step a decade smaller,
       a hold of 1,000 s and gmin a decade lower. gmin is 1e-18 S, because the transient figure
       still moves between 1e-15 S and 1e-17 S at ss and tt.
     - ``doc/crossings.rst`` (run crossings-2026-12-24d): 0.2414 V at tt, 0.2756 V at ss,
       0.1970 V at ff, 0.4636 V at sf and 0.2106 V at fs. The DC figures at tt, ss, ff and sf
       stand; fs stays in ``signoff/pending`` with both figures. ``tests/test_drv_hold.py``
       checks the judgement (a restore closer than VDD/4 fails, a flipped value fails, a missing
       or garbled log fails, the lower of two survivors in either order) and
       ``tests/test_crossings.py`` the verdicts.

Fifth review: the write pulse and the Q load
--------------------------------------------

These findings come from probes of the write and the read on the extracted rf8x8, with the write
judged on the latch after WWL falls.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A write of 1 into the far cell (D high at its pin, 10 fF on Q) is lost when WWL is short.
       Q rises only to VDD less the lvt access threshold, QB falls slowly through XPD2, and as WWL
       falls row_w0 raises W0, XTWA turns on and XPD1, whose gate QB is still high, pulls Q back.
       A 0.20 ns pulse failed at tt, 0.50 ns at fs, 1.0 ns at ss with 1.62 V, and 2 ns at fs,
       -40 degC, 1.62 V.
     - high
     - The project's row write_pulse: the shortest WWL pulse after which the far cell holds the
       value written, both values, at most 0.5 ns at every corner. row_w0 now keeps W0 low for
       about 0.9 ns after WWL falls (a wide nfet and a weak long pfet), so QB can finish
       falling before XTWA turns on. The calibration fill and the pattern vectors must use at
       least twice the worst figure.
     - The write bench at five corners, run rf8x8-2026-12-24e (worst 0.395 ns at fs, 0.510 ns
       before the change in run write-before-2026-12-24), and at four crossings in run
       crossings-2026-12-24f. ``tests/test_write_pulse.py`` checks the judgement, the bisection and
       the hand estimate. The fill and the pattern vectors come with the calibration and pattern
       steps.
   * - W2
     - The stretch rows write0_time and write1_time (0.04 to 0.11 ns) timed Q crossing half the
       supply while the access still drove it, before the latch flipped, so they read 3 to 5
       times shorter than the real shortest pulse, and the write-driver bench's 2 ns pulse at
       27 degC hid W1.
     - medium
     - Both rows are gone. Write times are judged on the latch after WWL falls, as the rows
       write1_pulse and write0_pulse of the write bench.
     - The write bench, run rf8x8-2026-12-24e.
   * - W3
     - A read of 0 at ss, 125 degC, 1.62 V, code 3 takes 1.345 ns with 10 fF on every Q and
       1.727 ns with 50 fF, against the limit of 1.5 ns written for 10 fF.
     - low
     - The read bench prints the delay with 50 fF on every Q and REP too (row read_delay_q50),
       and the README states the load of each figure. The datasheet states the characterised
       load and the Liberty carries load tables.
     - The read bench at five corners, run rf8x8-2026-12-24e (1.286 ns at ss with 50 fF). The
       datasheet and the Liberty come with the views step, and the read at the crossings with
       the array's crossings.

Fifth review: a size change as a new user makes it
---------------------------------------------------

These findings come from following the README on a clean clone with an empty HOME, changing the
width of XRA to 0.50 um in ``design/sizes.json``, and making the documents of a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - After the size change, ``make datasheet RUN=sram8t-2026-12-24d`` exited 0 and wrote the
       old run's figures beside the new cell's dimensions and layout picture. It compared only
       the run's figures with the sign-off folder, never the build that it draws.
     - high
     - ``make record`` keeps ``doc/runs/RUN.sha256``, the sha256 of the sizes files and of each
       schematic and GDS that the sign-off run read (taken from the run's report and checked
       against the build). ``make datasheet`` and ``make read-plot`` refuse a build that
       differs, naming each file, and a run recorded without a digest.
     - ``tests/test_record.py`` (a changed sizes file, GDS or schematic is named, every changed
       file is named, a missing or garbled digest fails), ``tests/test_datasheet.py`` (a
       changed size is refused before anything is written, a redrawn cell, a run of rf8x8) and
       ``tests/test_read_path.py`` (a redrawn macro).
   * - N2
     - ``make record RUN=sram8t-2026-12-24b`` overwrote the committed run that the README
       quotes, and ``make record CONFIG=rf8x8 RUN=sram8t-test`` kept rf8x8 figures under a
       sram8t name.
     - medium
     - ``make record`` refuses a name already in ``doc/runs``, a name that does not start with
       the configuration's name and a hyphen, a report of another configuration, a build that
       has changed since the run, and a build older than its sources.
     - ``tests/test_record.py``, including ``make record`` on a committed run, which must leave
       the file as it was.
   * - N3
     - A size edited by hand in ``design/sizes.json`` was dropped whenever ``design/sizing.py``,
       ``design/model_scan.py`` or the limits file was newer, and a fresh clone ran the sizing
       again because git checks files out in no set order. The hand-written bitcell schematic
       kept fixed sizes, so LVS failed after any size change.
     - medium
     - The committed sizes stand until ``make sizing`` (with ``KEEP`` for sizes to keep).
       ``cells/sram8t/sram8t.spice`` is typed out from the sizes by
       ``cells/sram8t/schematic.py``, and make writes it again when the sizes change. The
       README has a section on changing a size.
     - ``tests/test_sram8t.py`` (the committed schematic is the writer's output, XRA at 0.50 um
       drawn and typed out matches in netgen and fails against the old schematic, the size
       patches of the faults keep the schematic typed out). A copy of the checkout with XRA at
       0.50 um passed ``make`` and the drc and lvs of ``signoff run signoff/sram8t.toml``.

Closing review of the read path
-------------------------------

These findings come from running the read-path benches again, before the read path was closed,
with one simulator aid at a time changed by a decade in a copy of each deck (run
readpath-aids-2026-12-24): gmin and reltol for read, the maximum step and reltol for
read_disturb, and gmin for long_hold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - read_disturb took a held read up to RWL7's 50 % point on its fall, so its least RBL was
       RWL7's own falling edge pulling RBL down at the window's end, not a disturb of the held
       read. The figure moved with the maximum step: 1.795 V at 50 ps (run rf8x8-2026-12-24c, as
       printed) and 1.7929 to 1.7933 V at 5 ps. The least Q, which the row judges, did not move.
     - low
     - A read counts as held while RWL7 is above 90 % of the supply. The least RBL is printed as
       the row read_disturb_rbl, so a run records it.
     - ``tests/test_read_path.py`` (a dip in Q and in RBL 5 ps inside and 5 ps outside the
       points where RWL7 passes 90 % on its rise and on its fall; the least RBL of the two reads
       in both orders). Run
       readpath-aids-2026-12-24: at 5 ps and 500 ps the least RBL is the same as at 50 ps to
       0.2 mV at every corner, and the least Q to 0.05 mV.

Sixth review: the write in a user's sequence, extraction with resistance, a size change, and the documents' runs
-----------------------------------------------------------------------------------------------------------------

S1 to S3 and S7 come from probes of the extracted macro in the sequences that a user runs, from
the macro extracted with wire and contact resistance, and from single shapes deleted at random.
S4 to S6 come from following the README on a clean clone with an empty HOME, its own size change
(XRA at 0.50 um) included. They keep the labels of the sixth round of the plan's design review,
so S1 to S4 here are other cases than the second review's S1 to S4 above. R1 and R2 come from
later reports, on the documents and on the implant around the edge taps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The write bench held every D and the other word lines still while it judged the far cell
       alone. When, as WWL0 falls, every D goes to the other value and WWL1 rises for a write of
       row 1, the shortest WWL0 pulse that writes a 1 grew in the review's probe by 24 ps at tt,
       53 ps at ss, 28 ps at fs and 67 ps at ss, -40 degC, 1.8 V (0.484 ns against the 0.5 ns of
       write_pulse), and column 0 was 1 to 2 ps worse than column 8, the only one watched.
     - high
     - The write bench judges every trial in the back-to-back sequence: D's edge and WWL1's rise
       are centred on WWL0's fall through half the supply (0.5 ps before it), WWL1 is high for
       0.5 ns, and all nine cells of row 0, the replica's included, are judged 2.5 ns after WWL0
       falls; a trial writes only when all nine hold their value. write_pulse, write1_pulse and
       write0_pulse come from the sequence, and the quiet figure stays printed as
       write_pulse_quiet. The README states D's hold as the sequence sets it.
     - Run rf8x8-2026-12-25d: write of 1 from quiet to sequence 0.154 to 0.172 ns at tt, 0.284
       to 0.325 ns at ss, 0.109 to 0.113 ns at ff, 0.106 to 0.109 ns at sf and 0.391 to
       0.414 ns at fs, so write_pulse is met at every corner with 0.414 ns at fs. Run
       crossings-2026-12-25 (``doc/crossings.rst``): 0.417 to 0.469 ns at ss, -40 degC, 1.8 V.
       This bench's increases (19 to 52 ps) are smaller than the probe's (24 to 67 ps); the
       difference was not traced. ``tests/test_write_pulse.py`` (the worst of nine cells in both
       orders, one column unresolved or held among written ones, the replica judged on a 1, a
       missing column's vectors, D or WWL1 at the wrong time, the bisection over the row in both
       orders of two cells).
   * - S2
     - After a read of 0 at ss, Q was back above 90 % only 1.72 ns after PRE_N fell and SENSE_N
       below 10 % of the supply only after 2.88 ns, while the README's pin table said that Q is
       high during precharge.
     - medium
     - The read bench lets RWL fall and then PRE_N after its read of 0 at code 3 and times the
       recovery from PRE_N's fall through half the supply (rows sense_recovery and q_recovery,
       printed at every corner). A hand estimate (bench sense_hand) integrates SENSE_N's
       capacitance at 10 MHz over the current that col_sense sinks, level by level, from the
       supply down to 10 % of it (sense_discharge, from RBL at 90 %, against
       sense_discharge_estimate at ss). The README's pin table and
       operation table give when Q is valid and, by the plan's rule that SENSE_N be below 10 %
       of the supply when PRE_N rises, the shortest precharge after a read of 0.
     - Run rf8x8-2026-12-25d: SENSE_N below 10 % 3.08 ns and Q above 90 % 1.76 ns after PRE_N
       falls at ss (2.27 to 2.78 ns and 1.20 to 1.53 ns at the other corners); the discharge
       2.689 ns by the bench and 2.737 ns by hand at ss. ``tests/test_read_path.py`` (each time
       by hand, a tenth and nine tenths of the supply just inside and just past, a precharge
       before the read has finished, the estimate by hand and on garbled inputs, the estimate
       held against the bench at ss).
   * - S3
     - With ``parasitics = "rc"`` the read at ss took 1.051 ns against 0.994 ns with C only, and
       nothing in the project stated it.
     - low
     - CI keeps C. ``make rc-margin`` runs the read at ss and the write at ss and fs with C and
       with RC on one build and records both; the README gives them side by side.
     - Run rc-margin-2026-12-25 (``doc/runs/``, and the README's section C and RC): the read at
       ss 1.051 ns with RC against 0.994 ns with C, write_pulse 0.332 against 0.325 ns at ss
       and 0.429 against 0.414 ns at fs, the write of 0 a fifth longer. ``tests/test_rc_margin.py``
       (a row missing, twice or garbled, unequal units, the ratio's sense).
   * - S4
     - With XRA at 0.50 um, ``make test`` stopped in pytest with 7 failures, so no sign-off ran.
       The two patches of XAX carried neighbouring sizes as context, tests held literal sizes
       or expected the working file to equal the hand sizing, and one held the hand read current
       of the committed sizes (54.35 uA) against the bench of the new ones (76.0 uA).
       ``make signoff`` then failed sram8t because weak_write_access no longer applied.
     - high
     - The write-access fault and the test of ``make figures`` change XAX in ``load_sizes`` of
       ``cells/sram8t/layout.py``, which both generators read through. Tests take sizes from the
       current file or from the rules, and the hand figures are worked out from the current
       sizes with the characterisation kept in ``design/sizes.json``. The read-current goal
       bounds the read current over the hand value of the current sizes (row
       read_current_hand). Make types out the array's decks again when the bitcell's schematic
       changes.
     - ``tests/test_sram8t.py`` (both patches apply after every bitcell size has moved by two
       grid steps, and reach the drawing and the schematic alike), ``tests/test_sizing.py`` (the
       hand figures of the current sizes against write_trip and read_current, the sizing without
       KEEP independent of the file's sizes), ``tests/test_benches.py`` (the read-current post's
       hand value). A copy of the checkout with XRA at 0.50 um through ``make test`` (closing
       note of this repair).
   * - S5
     - ``make record`` and ``make datasheet`` accepted a run whose verdict was SIGNOFF FAIL, and
       the datasheet said "signed off" and "Every row meets its limit".
     - high
     - ``make record`` keeps the verdict and the open items in ``doc/runs/RUN.verdict`` and
       refuses FAIL, ERROR, PARTIAL and a report without a verdict. A document from an OPEN run
       says so at its top and names each open item. A run without a verdict gives no document.
     - ``tests/test_record.py`` (each verdict, a report without one, a garbled verdict file),
       ``tests/test_datasheet.py`` (the notice of an OPEN run, the committed datasheet against
       its run's verdict), ``tests/test_read_path.py`` (the read plot of an OPEN run).
   * - S6
     - ``make read-plot RUN=rf8x8-2026-12-24f``, the README's own command, failed on a fresh
       clone with "read_code3.txt is missing; the simulation did not write it", and a mistyped
       run name was answered "keeps no digest".
     - low
     - The README says that the documents read the run's sign-off folder in ``build/`` of the
       same build, and in which order to run the commands. A missing file names the file and
       the command to run first, and an unrecorded name is said to be unrecorded.
     - ``tests/test_record.py``, ``tests/test_datasheet.py`` and ``tests/test_read_path.py``
       (the messages for a missing GDS, a missing bench output and an unrecorded name).
   * - S7
     - Deleting the psdm implant over col_wdrv's top p-tap (0, 2.640 to 1.065, 3.080 um) was
       flagged by neither drc nor lvs.
     - low
     - The case is the planted fault deleted_tap_implant (``fails = "drc"``), which signoff does
       not catch, so it stands in ``signoff/pending`` with a reason that starts with 'tool:'.
       ``tools/implant_check.py`` (every tap and diff shape inside nsdm or psdm) stands in as the
       fault deleted_tap_implant_check and passes on every drawn cell.
     - Run rf8x8-2026-12-25d (the fault open as listed, its stand-in caught);
       ``tests/test_implant_check.py`` (a tap whose implant ends one grid step short of its edge,
       a tap covered by both implants together, a bare tap and a bare diffusion, a cell with
       neither, every drawn cell); ``tests/test_layout_read.py`` (a missing, a garbled
       and a wrong-cell input, for both layout checks).
   * - R1
     - The README gave the write pulses without their 50 ps WWL edges and did not say that the
       write of 1 also fails at ss, -40 degC, 1.62 V.
     - low
     - The README and ``signoff/pending`` say both.
     - None (documents only).
   * - R2
     - Every edge tap, in sram8t, col_sense, col_keeper, col_wdrv and row_w0, ran on to its cell's
       edge, where the cell clips its psdm, so psdm enclosed it by nothing there against psd.5b:
       in each cell alone, and in the column and the macro wherever no tap continued it across
       the seam (47 places in rf8x8). signoff's drc passed them.
     - high
     - Each edge tap stands 0.135 um, half of difftap.3, inside its cell's edge, with its psdm
       carried on to the edge when the cell is built (``edge_tap_row`` in ``agotile/taps.py``).
       ``tools/implant_check.py``
       checks that the implant encloses every diffusion and tap by 0.125 um away from a butting
       edge, and the fault edge_tap_on_edge_check plants the taps on the edge again.
     - Run rf8x8-2026-12-26b (the fault caught); ``tests/test_implant_check.py`` (an implant that
       ends 0.125 um and 0.120 um past a tap, at it and short of it, a diffusion one grid step
       short, an n-tap short at its top, a tap butting a diffusion of the other implant, an
       implant edge with no diffusion across it, every drawn cell); ``tests/test_mos.py``
       (``edge_tap_row`` at a bottom and a top edge).
