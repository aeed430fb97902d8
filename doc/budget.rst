Budget
======

CI must finish within 60 minutes on a machine with 2 cores, so the whole suite is planned at
about 100 core-minutes, the planted faults included. The planned shares are 3 core-minutes for
sram8t, 5 for the rf8x8 extraction and periphery, 5 for the read path, 10 for the write, 25 for
the calibration, 25 for the pattern test and 15 for the views, 88 in all. Each step adds its benches to the tables below from a
named run on 2 cores, and a step closes only when that run is within its share. The write's share
was 8 until its bench judged every trial in the back-to-back sequence as well as in the quiet
condition, which doubled its trials; the 2 core-minutes more come from the part held back.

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

The read-path benches run on the extracted rf8x8 at five corners, and sense_hand, the hand
estimate of the recovery, on copies of col_sense and col_keeper at ss. Their figures come from
the ``.ci/run`` of commit 9bf6023 on a clean clone with an empty HOME, restricted to cores 6 and 7
with ``taskset -c 6,7`` while other work ran on cores 0 to 5: 443 s of wall time and 14.51
core-minutes for the whole rf8x8 sign-off, the layout checks, the periphery benches, the write
bench and the faults included. The seconds per corner are the time from the writing of each
run's deck to the end of its post script, in the run's own folders, with two runs at a time on
the two cores, so each second is about a core-second. The seconds per simulated ns divide the
time at ss by the simulated time, loading, operating points and post script included.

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
     - three transients, 9.5 ns (the read of 0 at code 3 and the recovery after it) and 3.5 ns
       twice, 5 ps maximum step, so 16.5 ns, after three AC points and the 12-step trip
       bisection
     - 38.8, 30.1, 39.5, 33.6, 37.8
     - 1.8
     - 3.00
     -
   * - sense_hand, at ss only
     - 20 operating points and 19 AC points of two small cells
     - 0.5 at ss
     - none
     - 0.01
     -
   * - long_hold
     - one operating point, no transient
     - 2.7, 2.6, 2.4, 2.6, 2.6
     - none
     - 0.22
     -
   * - read_disturb
     - one transient of 114 ns, 50 ps maximum step
     - 13.8, 13.5, 18.1, 17.6, 19.7
     - 0.12
     - 1.38
     -
   * - the four benches
     - 130.5 ns
     -
     -
     - 4.60
     - 5

Before the recovery, run rf8x8-2026-12-24g gave 3.78 core-minutes for the three benches on the
same two cores (read 2.20, with three transients of 3.5 ns). A first form of the recovery, with
an 11 ns transient and the hand estimate's 21 operating and AC points inside the read deck at
every corner, took 5.15 core-minutes for the read alone in the ``.ci/run`` of commit dbf340c on
the same two cores, over the share; the estimate moved to its own bench at ss and the window to
9.5 ns. The seconds of one bench on the same deck differ between runs by up to about half, so the
4.60 here leave little of the share.

Write
-----

The write bench and its hand estimate run on the extracted rf8x8, the bench at five corners and
the hand estimate at ss. The figures come from the same ``.ci/run`` of commit 9bf6023, measured as
for the read path.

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
     - 41 transients of 2.8 to 3.8 ns (ten trials for each value in the quiet condition and ten
       in the back-to-back sequence, and one to time the QB fall), 10 ps maximum step, about
       125 ns
     - 118.5, 118.7, 109.7, 113.8, 87.6
     - 0.95, with two runs on two cores
     - 9.14
     - 10
   * - write_hand, at ss only
     - three operating points and one AC point
     - 6.7 at ss
     -
     - 0.11
     -

Before the sequence, run rf8x8-2026-12-24e gave 7.43 core-minutes for the write bench with 21
transients a corner. The bisection's 41 transients make the write bench the largest of the array
so far. Each halving fewer would save four transients a corner, about 0.9 core-minutes in all, at
the price of a last interval twice as wide (7.4 ps), twice the sequence's cost at ff and sf.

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
clean clone of commit 9bf6023 (the write in the back-to-back sequence and the read's recovery),
restricted to cores 6 and 7 with an empty HOME and timed with the shell's ``time``; CI prints each
configuration's time itself. The whole run took 563 s of wall time against 440 s for the write
repair's commit and 246 s before the write bench, and the rf8x8 sign-off 14.51 core-minutes against
10.92 and 3.65.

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
     - 44
     - 1.39
     - the share for sram8t is 3 core-minutes
   * - ``signoff run signoff/rf8x8.toml`` inside CI
     - 443
     - 14.51
     - the shares for the extraction and periphery, the read path and the write are 20
       core-minutes together
   * - whole ``.ci/run``: packages, ``make``, ``make test`` with pytest and both sign-offs
     - 563
     - 17.19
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
which adds the array's write bench and its hand estimate at four crossings, was made on all 8
cores with 4 workers: 7 minutes 19 seconds of wall time and 25.2 core-minutes. The run
crossings-2026-12-25, with the write in the back-to-back sequence and whose report
``doc/crossings.rst`` now is, was made on all 8 cores with 4 workers while other runs shared them:
9 minutes 27 seconds of wall time and 24.4 core-minutes of user and system time. Its bitcell
figures are those of run crossings-2026-12-24d.

The RC margin run (``make rc-margin``) runs outside CI too: the read at ss and the write at ss and
fs, each with the macro extracted with C and with RC, six runs at a time. Its times stand in
the first line of its file in ``doc/runs/``.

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
