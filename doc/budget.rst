Budget
======

CI must finish within 60 minutes on a machine with 2 cores, so the whole suite is planned at
about 100 core-minutes, the planted faults included. The planned shares are 3 core-minutes for
sram8t, 5 for the rf8x8 extraction and periphery, 5 for the read path, 8 for the write, 25 for the
calibration, 25 for the pattern test and 15 for the views, 86 in all. Each step adds its benches to the tables below from a
named run on 2 cores, and a step closes only when that run is within its share.

The figures below come from run rf8x8-2026-12-24b: ``signoff run signoff/rf8x8.toml`` restricted
to 2 of the machine's 8 cores with ``taskset -c 6,7`` and timed with ``/usr/bin/time``. A
core-minute is the user plus system time of all the run's processes. The drc, lvs and pex rows
were timed again alone, with ``--only`` on the same build and the same two cores, because inside
the whole run the checks overlap.

rf8x8 layout checks
-------------------

The configuration holds eight cells: the five periphery cells, sram8t, the column rf8x8_col and
the macro rf8x8 (781 transistors). The array is extracted with ``parasitics = "c"``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Check
     - Wall (s)
     - Core-minutes
     - Notes
   * - drc, all eight cells (KLayout deck and Magic's full rules)
     - 4.3
     - 0.10
     - 6.5 s inside the whole run
   * - lvs, all eight cells
     - 3.7
     - 0.09
     - 6.4 s inside the whole run
   * - pex, all eight cells
     - 3.5
     - 0.08
     - 6.4 s inside the whole run
   * - Magic extraction of rf8x8 alone, one core
     - 1.7
     - 0.03
     - the plan allows 3 minutes per corner
   * - whole run: lock, drc, lvs, pex, the periphery benches at five corners and the two
       planted faults
     - 15.9
     - 0.46
     - the share for the extraction and periphery is 5 core-minutes

The Magic extraction of the macro alone was timed by running the extraction script that the sign-off
wrote for rf8x8 once more, on one core.

Read path
---------

The three read-path benches run on the extracted rf8x8 at five corners. Their figures come from
run rf8x8-2026-12-24g: ``signoff run signoff/rf8x8.toml`` with ``taskset -c 6,7`` on an otherwise
idle machine, timed with ``/usr/bin/time``: 289 s of wall time and 9.35 core-minutes for the whole
run, the layout checks, the periphery benches, the write bench and the faults included. The
seconds per corner are the time from the writing of each run's deck to the end of its post
script, in the run's own folders, with two runs at a time on the two cores, so each second is
about a core-second. The seconds per simulated ns divide the time at ss by the simulated time,
loading, operating points and post script included.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 10 10

   * - Bench
     - Simulated per corner
     - Seconds at tt, ss, ff, sf, fs
     - Seconds per ns at ss
     - Core-minutes
     - Share
   * - read
     - three transients of 3.5 ns, 5 ps maximum step, so 10.5 ns, after three AC points and the
       12-step trip bisection
     - 33.4, 23.8, 20.3, 31.8, 22.8
     - 2.3
     - 2.20
     -
   * - long_hold
     - one operating point, no transient
     - 3.2, 2.9, 2.5, 2.6, 2.7
     - none
     - 0.23
     -
   * - read_disturb
     - one transient of 114 ns, 50 ps maximum step
     - 15.0, 13.9, 17.4, 17.9, 16.7
     - 0.12
     - 1.35
     -
   * - the three benches
     - 124.5 ns
     -
     -
     - 3.78
     - 5

Run rf8x8-2026-12-24c, before the read bench's third transient (50 fF on every Q), gave 3.89
core-minutes for the three benches on the same two cores, and run rf8x8-2026-12-24e 3.37 for the
read bench alone with its third transient. The seconds of one bench on the same deck differ
between runs by up to about half (read at tt: 22.2 s in run c with two transients, 42 s in run e
and 33.4 s here with three), and the whole run took 431 s in run e against 289 s here on the same
build and cores. The read path's 3.78 core-minutes here are within its 5; a run as much slower
as run e was than this one would take about 5.6.

Write
-----

The write bench and its hand estimate run on the extracted rf8x8, the bench at five corners and
the hand estimate at ss. The figures come from run rf8x8-2026-12-24e, made again after it was
recorded with ``signoff run signoff/rf8x8.toml`` under ``taskset -c 6,7`` on an otherwise idle
machine and timed with ``/usr/bin/time``; its figures are the recorded ones to the last digit. The
whole run took 431 s of wall time and 13.85 core-minutes. The seconds per corner are measured as
for the read path, with two runs at a time on the two cores. The read bench's third transient, with
50 fF on every Q, comes from the same run and is in the table too.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 10 10

   * - Bench
     - Simulated per corner
     - Seconds at tt, ss, ff, sf, fs
     - Seconds per ns at tt
     - Core-minutes
     - Share
   * - write
     - 21 transients of 2.8 to 3.8 ns (ten trials for each value and one to time the QB fall),
       10 ps maximum step, about 64 ns
     - 94, 92, 80, 88, 92
     - 1.5, with two runs on two cores
     - 7.43
     - 8
   * - write_hand, at ss only
     - three operating points and one AC point
     - 7 at ss
     -
     - 0.12
     -
   * - read, now three transients of 3.5 ns (10.5 ns)
     - 10.5 ns
     - 42, 38, 41, 39, 42
     -
     - 3.37
     - the read path's; its three benches took 3.78 of its 5 in run rf8x8-2026-12-24g

The bisection's 21 transients make the write bench the largest of the array so far. Each halving
fewer would save two transients a corner, about 0.7 core-minutes in all, at the price of a last
interval twice as wide.

Generation
----------

``make bench`` times the generators as whole processes, Python start-up and imports included.
The run below was made with ``taskset -c 6,7 make bench`` on the same build. The fixed cost of
starting Python, loading KLayout and drawing the bitcell is most of each time, so the 64x64 tiling
takes far less than 64 times the 8x8. Instances are the instance lines of the written SPICE, one per
subcircuit that places them.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Generator
     - Instances
     - Transistors
     - Time (s)
     - Plan (s)
   * - rf8x8, GDS and SPICE
     - 29
     - 781
     - 0.25
     - under 2
   * - sram8t, 8x8 tiling
     - 64
     - 512
     - 0.20
     -
   * - sram8t, 64x64 tiling
     - 4096
     - 32768
     - 0.29
     - under 10

The README's commands and CI
----------------------------

The ``make`` row comes from a run on a clean clone of the commit before the read path, restricted
to cores 4 and 5 under ``env -i`` with only HOME (empty), PATH and PDK_ROOT set; neither the read
path nor the write added anything to what ``make`` runs. The other rows come from ``.ci/run`` on a
clean clone of the write repair's commit, restricted to cores 6 and 7 with an empty HOME and timed
with the shell's ``time``; CI prints each configuration's time itself. The whole run took 440 s
of wall time against 246 s before the write bench, and the rf8x8 sign-off 10.92 core-minutes
against 3.65.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Run
     - Wall (s)
     - Core-minutes
     - Notes
   * - ``make``: draw every cell, extract sram8t, the bitcell's rows at tt
     - 25.2
     - 0.43
     - the drv bench runs its continuation sweep at every corner, so drv_methods is judged at tt
   * - ``signoff run signoff/sram8t.toml`` inside CI
     - 46
     - 1.44
     - the share for sram8t is 3 core-minutes
   * - ``signoff run signoff/rf8x8.toml`` inside CI
     - 334
     - 10.92
     - the shares for the extraction and periphery, the read path and the write are 18
       core-minutes together
   * - whole ``.ci/run``: packages, ``make``, ``make test`` with pytest and both sign-offs
     - 440
     - 13.41
     - the limit is 60 minutes on 2 cores

Crossings, outside CI
---------------------

``make crossings`` runs the bitcell benches at the crossings, the retention bench at every
process at three points and two gmin values, and the hold transient at every process at
-40 degC, four bisections each (the bench's gmin, its step check, a hold ten times shorter,
gmin a decade lower). It gates nothing and runs outside CI. The run crossings-2026-12-24d,
whose figures ``doc/crossings.rst`` gives, was made on all 8 cores with 4 workers: 4 minutes
18 seconds of wall time and 15.2 minutes of user time. For this table it was made again as run
crossings-2026-12-24e on a clean clone with ``taskset -c 6,7``, still with 4 workers; its report
is the same as that of run crossings-2026-12-24d in every figure. The run crossings-2026-12-24f,
which adds the array's write bench and its hand estimate at four crossings and whose report
``doc/crossings.rst`` now is, was made on all 8 cores with 4 workers: 7 minutes 19 seconds of wall
time and 25.2 core-minutes. Its bitcell figures are those of run crossings-2026-12-24d.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Run
     - Wall (s)
     - Core-minutes
     - Notes
   * - ``make crossings RUN=crossings-2026-12-24e``, 2 cores
     - 397
     - 12.9
     - 4 workers shared the 2 cores
