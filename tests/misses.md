# Listed misses

Each case below is a test that fails on the current code. It stays in the suite, marked as an
expected failure, so it does not fail CI, and it turns into an error the day it passes.

| test | what it expects | what happens |
|---|---|---|
| `tests/test_benches.py::test_the_recorded_cold_bisection_at_default_gmin_fails_the_check` | The retention bisection at ss and -40 degC with gmin at ngspice's default of 1e-12 S (`tests/cases/drv_cold_bisection_gmin_default.txt`, written by `tests/cases/record_drv_cold_bisection.py`) is refused by the check that the butterfly stays open at every 25 mV from 5 mV to 200 mV above the figure and at the full supply. | The check passes. The bisection gives 0.5456 V with both WBL levels, and the smaller lobe grows steadily from 0.0013 V there to 0.17 V at 0.7256 V, so no checked supply is closed. Default gmin raises the figure smoothly, by about 0.19 V against 1e-15 S, rather than making the lobe jump, so this check can't see it. The repair is the gmin of 1e-15 S in every DC bench, and `make crossings` runs the retention again at 1e-16 S to show where the figure still moves. |
| `tests/test_sram8t.py::test_a_long_write_access_is_drawn` | The bitcell generator draws a write access ten times its least length (1.5 um). | It raises "the WWL and W0 li at the left edge come under li.3 from each other" for any XAX longer than 1.34 um, at every width from 0.45 to 1.0 um. The access's gate contact then sinks below the W0 met3 track, and the li from each gate contact to its track runs in the same column at the left edge. So the fault weak_write_access (four times the length) can't be drawn once XAX is longer than 0.335 um, and the test patch of `make figures` (a length 2.2 times the width) once XAX is wider than 0.60 um. The mend is another route for one of the two word-line contacts, which changes the signed-off bitcell. |
