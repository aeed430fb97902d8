# Record a retention bisection at ngspice's default gmin
#
# Run once, with the header and extracted netlist of a drv run at ss and -40 degC
# (signoff sim signoff/sram8t.toml drv --corner ss --samples 0 --at temp=-40):
#   PYTHONPATH=. python3 tests/cases/record_drv_cold_bisection.py HEADER NETLIST > tests/cases/drv_cold_bisection_gmin_default.txt
# gmin is set back to ngspice's default of 1e-12 S. Every supply that the bench visits is
# recorded, the bisection's and the check's above it, until the check refuses the figure.

import contextlib
import io
import os
import sys
import tempfile
from pathlib import Path

from benches import drv
from benches.curves import MeasureError
from benches.report import format_table, read_table
from benches.session import signoff_circuit


def main():
    header, netlist = sys.argv[1:3]
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = header, netlist
    circuit = drv.with_gmin(signoff_circuit(drv.DECK), 1e-12)

    # the bench writes every supply it visits to drv_bisection_wbl*.txt, also when it refuses
    folder = Path(tempfile.mkdtemp())
    retention = drv.Retention(folder, continuation=False, circuit=circuit)
    record = {"wbl": [], "vdd": [], "lobe_q0": [], "lobe_q1": []}
    verdicts = []
    for wbl in (0, 1):
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                figure = retention.bisection(wbl)
            verdicts.append(f"WBL {wbl}: {figure:.4f} V")
        except MeasureError as error:
            verdicts.append(f"WBL {wbl}: {error}")
        table = read_table(folder / f"drv_bisection_wbl{wbl}.txt", ["vdd", "lobe_q0", "lobe_q1"])
        record["wbl"] += [wbl] * len(table["vdd"])
        for name in ("vdd", "lobe_q0", "lobe_q1"):
            record[name] += list(table[name])
    print("# recorded by tests/cases/record_drv_cold_bisection.py: sram8t extracted, ss, -40 degC, gmin at 1e-12 S")
    for verdict in verdicts:
        print(f"# {verdict}")
    print(format_table(record), end="")


if __name__ == "__main__":
    main()
