# agotile

agotile is a Python library of layout primitives on klayout.db for the SkyWater SKY130 process.
It draws shared-diffusion MOS stacks, cross-coupled pairs and tap rows, records every device and
pin that it draws, and writes the SPICE of the drawing from those records. The first cell drawn
with it is sram8t, a read-decoupled dual-port 8T bitcell with a series write-assist device. The
8x8 register file, its column periphery and keeper calibration, and a 3T gain cell follow.

## Setup and use

You need the tools below on PATH and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).
Run the two commands from the project's root. Each first installs the Python packages that the
project imports (`pip install -e ".[test]"`), once per checkout:

```
make          # draw every cell, then print the bitcell's figures at tt on the extracted cell
make test     # pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run` does the same on a fresh machine, installing the Debian packages first, and prints
each configuration's wall time and core-minutes and the open items.

| tool | used for |
|---|---|
| KLayout (Python module `klayout`, 0.30 or newer) | drawing and GDS output |
| netgen | the netlister test, and LVS inside `signoff` |
| Magic | extraction and DRC inside `signoff` |
| ngspice and its shared library, libngspice | the benches |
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
| `design/model_scan.py` | the scan of the device models that writes `agotile/model_windows.tsv` |
| `benches/` | the bitcell benches: ngspice decks and their Python post scripts or commands |
| `doc/runs/` | the figures of named sign-off runs, which the documents quote |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests and the fault patches |
| `doc/` | the design review table |
| `build/` | everything generated, never committed |

## The library

All coordinates are integers in nm on the 5 nm grid. `agotile/tech.py` gives the layer numbers,
the design rules under their SKY130 names and the layer recipe of each device model (nfet_01v8,
nfet_01v8_lvt with lvtn, pfet_01v8_hvt with hvtp and nwell). A size off the grid or under a rule,
an unknown model or layer, and a label or port on a net that no device terminal has each raise
ValueError naming the rule or the name, before anything is written.

Some model bins of the kit fail at one corner: they stop the run with BSIM4 parameter errors, or
give more on-current at ss than at tt (pfet_01v8_hvt at W = 0.42 um and L of 0.35 to 0.6 um is
one). `agotile/model_windows.tsv`, written by `design/model_scan.py` from a scan of every model
at the five corners and three mismatch seeds, lists these windows, and a device drawn in one, or
outside the scanned sizes, raises ValueError naming the model, the size and the corner. The
sign-off simulations skip the BSIM4 parameter checks, so there such a size would run with wrong
currents. Run the scan again (about 12 core-minutes) when a model or a size range is added.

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
and the file says so. Every device is at its least width, 0.42 um.

The tile is drawn as three vertical diffusions: the write port with the Q pull-down and its write
assist, the read port with the QB pull-down, and the two hvt pull-ups in the nwell on the right.
It carries a substrate tap along its bottom edge and a well tap above the pull-ups. The tile is
3.345 um by 2.700 um.

### Figures

The table gives the figures of the run sram8t-2026-12-24 (`doc/runs/sram8t-2026-12-24.csv`),
made by `signoff run signoff/sram8t.toml` on the extracted cell at 1.8 V and 27 degC. The leakage
rows are judged at tt only, and the retention voltage over 40 mismatch samples at tt.

| row | limit | stretch goal | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| hold noise margin (V) | at least 0.25 | at least 0.65 | 0.721 | 0.745 | 0.683 | 0.624 | 0.756 |
| read noise margin (V) | at least 0.25 |  | 0.721 | 0.745 | 0.683 | 0.624 | 0.756 |
| write margin (V) | at least 0.25 | at least 0.60 | 0.613 | 0.588 | 0.638 | 0.593 | 0.538 |
| retention voltage (V) | at most 0.6 |  | 0.243 | 0.342 | 0.166 | 0.422 | 0.243 |
| retention voltage, 40 samples at tt (V) | at most 0.6 | at most 0.35 | 0.309 (least 0.200) | | | | |
| hold leakage, stored 0 (nA) | at most 1 | at most 0.01 | 0.0033 | | | | |
| hold leakage, stored 1 (nA) | at most 1 | at most 0.01 | 0.0033 | | | | |
| area (um2) | at most 20 | at most 8 | 9.03 | | | | |
| write trips, sweep against butterfly (mV) | at most 10 (own row) |  | 2.2 | 1.2 | 1.9 | 2.2 | 0.1 |
| retention voltage, sweep against bisection (mV) | at most 10 (own row) | | | | | 2.9 | |

Each bench is in `benches/`:

| bench | method |
|---|---|
| butterfly | W0 high, word lines low (hold) or RWL high with RBL at VDD (read). Q and QB are forced in turn through a switched resistor, and the margin is the side of the largest square in the smaller lobe, the worse of WBL at 0 and at VDD. |
| write_trip | WWL high, W0 low. WBL is swept in 5 mV steps from the rail that holds the opposite value. V0 is the level at which a held 1 is written to 0 and V1 the level at which a held 0 is written to 1, and the margin is min(V0, VDD - V1). The trips are found again from the butterfly in the write condition, by bisection. |
| drv | The hold butterfly at a reduced VDD, with WBL at 0 and at VDD. The retention voltage is the lowest VDD at which the smaller lobe is above zero, by bisection to 5 mV. At sf a DC sweep of VDD downward from each stored value is the second method, and a point at the metastable point while the butterfly is open is reported as a convergence failure. |
| leakage | Hold, RBL at VDD, WBL at 0 and at VDD. The static power delivered by every source over VDD, the worse WBL level for each stored value. The current delivered at VDD must equal the current sunk at 0 within 1 %. |

The write trip and the retention voltage follow one branch of a bistable circuit through a DC
sweep. Deck runs of `signoff` use ngspice's HSPICE compatibility, in which every sweep point is
solved from scratch, so these two benches run as commands that drive ngspice through its shared
library. Each prints its second method beside it, and the rows write_methods and drv_methods of
`signoff/sram8t.toml` require the two to agree within 10 mV.

## Status

The sign-off of sram8t ends SIGNOFF PASS: drc, lvs, pex, every row of the specification at every
corner, the project's own rows and the four planted faults. The stretch goals for the hold noise
margin (0.65 V), the write margin (0.60 V) and the area (8 um2) are missed and listed in
`signoff/pending`, which holds every row, cell, view and fault that is not built or not met yet.
`doc/design_review.rst` lists the review findings with the test or run that covers each.
