# Record two write-of-1 trials at tt on either side of the shortest writing pulse
#
# Run once, with the header and extracted netlist of a tt run of the write bench:
#   PYTHONPATH=. python3 tests/cases/record_write_pulse.py HEADER NETLIST
# It writes tests/cases/write1_tt_WIDTH.txt for each width below.

import os
import sys
import tempfile
from pathlib import Path

from benches.report import format_table
from benches.rf8x8 import decks, write_pulse

HERE = Path(__file__).resolve().parent
# the bench found 0.1539 ns at tt in the quiet condition in run rf8x8-2026-12-24e; one width under it
# and one over it
WIDTHS = [0.150, 0.158]
SUPPLY = 1.8


def main():
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = sys.argv[1:3]
    circuit = write_pulse.signoff_circuit(write_pulse.DECK)
    with tempfile.TemporaryDirectory() as folder:
        bench = write_pulse.WriteBench(Path(folder), circuit, SUPPLY, write_pulse.MAX_STEP)
        bench.store(0)
        for width in WIDTHS:
            # the quiet condition, on the far cell, as the recorded files hold it
            trial = bench.trial(1, width, sequence=False)
            names = ["time", write_pulse.WWL, decks.WRITE_Q, decks.WRITE_QB, decks.WRITE_W0]
            path = HERE / f"write1_tt_{width * 1000:.0f}ps.txt"
            path.write_text(f"# recorded by tests/cases/record_write_pulse.py: rf8x8 extracted, tt, 27 degC, 1.8 V, "
                            f"write of 1, WWL {width:.3f} ns, {trial.verdict}\n"
                            + format_table({name: bench.waves[name] for name in names}))
            print(f"wrote {path.name}: {trial.verdict}")


if __name__ == "__main__":
    main()
