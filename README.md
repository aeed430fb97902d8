# agotile

agotile is a Python library of layout primitives on klayout.db for the SkyWater SKY130 process.
It draws shared-diffusion MOS stacks, cross-coupled pairs and tap rows, records every device and
pin that it draws, and writes the SPICE of the drawing from those records. The first cell drawn
with it is sram8t, a read-decoupled dual-port 8T bitcell with a series write-assist device. The
8x8 register file, its column periphery and keeper calibration, and a 3T gain cell follow.

## Setup and use

You need the tools below on PATH and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).
Install the Python packages and run the two commands from the project's root:

```
python3 -m pip install -e ".[test]"
make          # draw every cell: build/gds/NAME.gds and build/netlist/NAME.spice
make test     # pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run` does the same on a fresh machine, installing the Debian and Python packages first,
and prints each configuration's wall time and the open items.

| tool | used for |
|---|---|
| KLayout (Python module `klayout`, 0.30 or newer) | drawing and GDS output |
| netgen | the netlister test, and LVS inside `signoff` |
| Magic | extraction and DRC inside `signoff` |
| ngspice | the benches |
| Verilator, Icarus Verilog | the calibration FSM and the behavioural views |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the planted faults |

Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.
The limits of the specification are kept in `signoff/NAME.limits.toml`, equal copies of the locked
files, and each configuration includes its own.

Every Python package that the project imports (klayout, numpy, pytest) is served by PyPI, so no
substitute is used.

## Layout of the repository

| path | contents |
|---|---|
| `agotile/` | technology table, cell, MOS stack and pair, tap rows, netlister, netgen comparison |
| `cells/NAME/` | the hand-written schematic `NAME.spice` and the generator `layout.py` |
| `design/sizes.json` | device sizes that the generators read |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests |
| `doc/` | the design review table |
| `build/` | everything generated, never committed |

## The library

All coordinates are integers in nm on the 5 nm grid. `agotile/tech.py` gives the layer numbers,
the design rules under their SKY130 names and the layer recipe of each device model (nfet_01v8,
nfet_01v8_lvt with lvtn, pfet_01v8_hvt with hvtp and nwell). A size off the grid or under a rule,
an unknown model or layer, and a label or port on a net that no device terminal has each raise
ValueError naming the rule or the name, before anything is written.

A `Cell` keeps the drawn rectangles, the device records (model, W, L, drain, gate, source, bulk),
the pins and the labels. `stack()` draws a vertical diffusion with horizontal gates and contacted
or plain nodes, and `cross_pair()` draws the two devices of one side of a latch on one diffusion.
`tap_row()` draws a contacted substrate or well tap. On output, gaps in the implant, threshold,
npc and well layers that are narrower than their spacing rule are filled, and a marker that stops
within half its spacing rule of the cell edge is carried to the edge, so mirrored neighbours meet.

`agotile.netlist` writes a `.subckt` per cell from the records, and `agotile.netcompare` compares
two netlists in netgen with the PDK's setup file. A missing tool or file, a time-out or a report
without a final result raises instead of passing.

## sram8t

| port | meaning |
|---|---|
| WBL | write bit line (met2) |
| RBL | read bit line (met2) |
| WWL | write word line (met3) |
| RWL | read word line (met3) |
| W0 | write-assist gate, low only in the row being written (met3) |
| VDD, VSS | supplies (met2) |

Q and QB are labelled on met1, so a bench can reach them after extraction. The devices follow the
architecture's device table. The sizes in `design/sizes.json` are set by hand for the first layout,
and the file says so. The sizing script comes with the bitcell benches.

The tile is drawn as three vertical diffusions: the write port with the Q pull-down and its write
assist, the read port with the QB pull-down, and the two hvt pull-ups in the nwell on the right.
It carries a substrate tap along its bottom edge and a well tap above the pull-ups. A run of
`signoff run signoff/sram8t.toml` on this tree reports sram8t.area_um2 = 9.0315 (3.345 um by 2.700
um), against the limit of 20 um2 and the stretch goal of 8 um2.

## Status

The sign-off of sram8t passes drc, lvs and pex and ends SIGNOFF OPEN: the bitcell benches that the
specification's rows need come next. `signoff/pending` lists every row, cell, view and fault that is
not built or not met yet, and `doc/design_review.rst` lists the review findings with the step that
covers each.
