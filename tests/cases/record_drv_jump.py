# Record a retention sweep released from a nodeset
#
# Run once, with the header and extracted netlist of an sf run of the drv bench:
#   PYTHONPATH=. python3 tests/cases/record_drv_jump.py HEADER NETLIST > tests/cases/drv_metastable_jump.txt

import sys

from benches.report import format_table
from benches.session import Session

CIRCUIT = """* sram8t held at 1 by a nodeset, supply swept down
{header}
{netlist}
Vdd vdd 0 {{vdd}}
Vwbl wbl 0 0
Vrbl rbl vdd 0
Vwwl wwl 0 0
Vrwl rwl 0 0
Vw0 w0 vdd 0
Xone wbl rbl wwl rwl w0 vdd 0 sram8t
.nodeset v(xone.q)={{vdd}} v(xone.qb)=0
.end
"""


def main():
    header, netlist = (open(path).read() for path in sys.argv[1:3])
    session = Session()
    session.load(CIRCUIT.format(header=header, netlist=netlist))
    names = ["v(vdd)", "v(xone.q)", "v(xone.qb)"]
    session.command("dc vdd 1.8 1.7 -0.005")
    sweep = {name: session.vector(name) for name in names}
    print("# recorded by tests/cases/record_drv_jump.py: sram8t extracted, sf, 27 degC, held at 1 by a nodeset")
    print(format_table(sweep), end="")


if __name__ == "__main__":
    main()
