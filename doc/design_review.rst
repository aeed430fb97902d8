Design review
=============

The findings below come from the design review of the first-release plan and from a second set
of cases read from the plan and the specification. Each is a concrete case that the plan would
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
     - The retention voltage is a DC continuation sweep from each held state, which fails when
       it starts in the wrong state. The vanishing butterfly lobe at sf is the second method.
     - DRV bench at five corners and 40 samples, with its cross-check at sf (step 2, pending).
   * - R4
     - Summing source currents cancels the write-access leak into a WBL source at 0 V.
     - medium
     - Leakage is the static power delivered by every source divided by VDD, and the current
       delivered at VDD must equal the current sunk at 0 V within 1 %.
     - Leakage bench and its resistor test, V/R (step 2, pending).
   * - R5
     - The first plan needed about 180 core-minutes against the 60-minute limit on 2 cores.
     - high
     - About 100 core-minutes in all, the array extracted with ``parasitics = "c"``, Liberty
       characterised outside CI, and each configuration's time printed.
     - ``make signoff`` prints the wall time and core-minutes of each configuration; the 2-core
       run comes before step 4 closes.
   * - R6
     - ngspice's default step limit turns a long transient into about a million points, past
       the run's time-out and memory.
     - high
     - Every transient sets its maximum step and saves only the nets it measures. The retention
       voltage is found in DC, and the gain cell's retention uses a 1 us maximum step.
     - Each bench's run time in its test (steps 2 to 8, pending).
   * - R7
     - "Sense output" named two nodes, so the keeper could be wired to Q and fight a read of 0.
     - medium
     - SENSE_N is a named port of both col_sense and col_keeper.
     - LVS of rf8x8 against its schematic (step 4, pending).
   * - R8
     - The logic check on the views could drive two RWLs at once, a read and a write of one row,
       and code 3 at fs, none of which the plan defined.
     - medium
     - The models configuration declares the legal inputs and the precharge, the Verilog gives x
       on a same-row read and write, and the code-3 keeper is bounded against the read stack.
     - Read bench delay at code 3 (step 4) and the views configuration (step 7), both pending.
   * - R9
     - A read assist narrowed in the sizes fails no row: the read meets 1.5 ns with a wide margin.
     - medium
     - That fault is dropped. The narrowed read assist is planted in the layout, where LVS
       catches it, and a goal bounds the read current at ss.
     - The layout fault caught by lvs and the read-current goal (step 2, pending).
   * - R10
     - Bench nets named after bus pins make ngspice's ``.control`` fail to find the vector.
     - low
     - Bench nets carry no brackets. The macro's own pins keep bus names in the views.
     - Every rf8x8 bench (steps 4 to 6, pending).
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
     - A long-hold read of 1 at ss and ff with the worst column leakage (steps 3 and 4, pending as
       rf8x8:spec:long_hold).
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
