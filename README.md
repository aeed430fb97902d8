# agotile

agotile is a Python library of layout primitives on klayout.db for the SkyWater SKY130 process.
It draws shared-diffusion MOS stacks, cross-coupled pairs and tap rows, records every device and
pin that it draws, and writes the SPICE of the drawing from those records. The first cell drawn
with it is sram8t, a read-decoupled dual-port 8T bitcell with a series write-assist device. The
8x8 register file, its column periphery and keeper calibration, and a 3T gain cell follow.

## Setup and use

You need the tools below on PATH and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).
Run the two commands from the project's root. Each first installs the Python packages that the
project imports into a virtual environment in `.venv`, once per checkout, unless you have one active
already. `make test` puts that environment first on PATH before it calls `signoff`, so that the
benches import the same packages:

```
make          # draw every cell, then print the bitcell's figures at tt on the extracted cell
make test     # pytest, then signoff run on every configuration in signoff/
```

`make test` runs pytest first and the sign-off only once every test has passed. `make signoff`
runs the sign-off alone, on every configuration, after drawing what has changed.

`make` runs each bitcell bench with `signoff sim ... --corner tt`, which puts tt in place of each
row's own corners. So the row wmargin_cold, written for ss at -40 degC, is judged at tt and
-40 degC there, and read_current_ss is printed at tt. The sign-off in `make test` judges every row
at its own corners, and `make test` ends with one verdict line for each configuration, for example:

```
== verdicts
verdict of signoff/rf8x8.toml: SIGNOFF OPEN, not signed off, every failing item is listed in signoff/pending
verdict of signoff/sram8t.toml: SIGNOFF PASS, signed off
```

Both commands stop at once, before any tool runs, if `$PDK_ROOT` holds no `sky130A`. Ctrl-C stops
any of them: each of the project's scripts then prints one line, such as `col_pre: interrupted`,
removes what it had half written, and make adds its own `Interrupt` line.

To run one of the project's scripts by hand, use the environment's interpreter from the project's
root, for example `PYTHONPATH=. .venv/bin/python3 doc/layout_picture.py`, or activate it first with
`. .venv/bin/activate`. The system's `python3` lacks the klayout module and the other packages.

More targets keep a finished sign-off run and make the documents from it:

| command | what it does |
|---|---|
| `make signoff` | runs `signoff run` on every configuration, leaving each run's folder in `build/signoff/NAME/` |
| `make record RUN=sram8t-NAME` (`CONFIG=rf8x8 RUN=rf8x8-NAME` for the array) | keeps the last sign-off run's figures in `doc/runs/RUN.csv`, the sha256 of the sizes, schematics and GDS that it was made from in `doc/runs/RUN.sha256`, and its verdict with the items that it left open in `doc/runs/RUN.verdict` |
| `make datasheet RUN=sram8t-NAME` | writes `doc/datasheet.rst` and its pictures from a recorded run of sram8t |
| `make read-plot RUN=rf8x8-NAME` | draws `doc/img/rf8x8_read_ss.png` from a recorded run of rf8x8 |
| `make pictures` | redraws the layout picture of rf8x8, `doc/img/rf8x8_layout.png`, from `build/gds/rf8x8.gds` |
| `make crossings RUN=crossings-NAME` | runs the bitcell benches at the temperature and supply crossings, the retention bench at every process with gmin a decade lower as well, the hold transient at every process at -40 degC and the array's write bench at four crossings, and writes `doc/crossings.rst` |
| `make rc-margin RUN=rc-margin-NAME` | runs rf8x8's read at ss and write at ss and fs on the macro extracted with capacitance only, as CI does, and with wire and contact resistance too, and writes both to `doc/runs/RUN.csv` (see rf8x8, C and RC) |

`make record` keeps only a whole run that ended SIGNOFF PASS or SIGNOFF OPEN. It refuses a run
that ended SIGNOFF FAIL or SIGNOFF ERROR, a run made with `--only` (SIGNOFF PARTIAL) and a report
without a verdict, and names the verdict. It also refuses a name that is already in `doc/runs`, a
name that does not start with the configuration's name and a hyphen, a sign-off folder whose
schematics or GDS are no longer those of the build, and a build that is older than its sources.

`make datasheet` and `make read-plot` read the bench outputs in the run's sign-off folder in
`build/signoff/`, so they work only in the checkout and build that made the run, after its
`make signoff`. The order is `make`, `make signoff`, `make record`, then the document. Each
refuses a name that is not recorded, a build whose sizes, schematics or GDS differ from those of
the run (naming the files that differ), a run recorded without its digest or its verdict, and a
sign-off folder that lacks a file, naming the file and the command to run first. A document made
from a run that ended SIGNOFF OPEN says so at its top and names every open item. The runs recorded
before the verdict was kept (up to sram8t-2026-12-24e and rf8x8-2026-12-24g) have no `.verdict` file,
so no document is made from them any more.

`bash .ci/run` does the same on a fresh machine. It installs the Debian packages, runs `make` and
then `make test`, fails if either fails, and prints each configuration's wall time and
core-minutes and the open items.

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

Every Python package that the project imports (klayout, numpy, pytest, and matplotlib for the
pictures) is served by PyPI, so no substitute is used.

## Changing a size

The bitcell's sizes are in `design/sizes.json` and the periphery's in `design/periphery.json`,
each device's width `w` and length `l` in um on the 5 nm grid. To change one, edit its number and
run `make`. Make draws again every cell that reads the file, and for the bitcell it also types out
`cells/sram8t/sram8t.spice` again from the sizes (`cells/sram8t/schematic.py`), so the schematic
that LVS compares with follows the drawing. The periphery schematics are hand-written, so a change
in `design/periphery.json` must be made in `cells/NAME/NAME.spice` as well. Then run `make test`
to sign the changed design off, and `make record` a new run before you make documents from it.

The committed sizes stand until you ask for a new sizing. `make sizing` runs `design/sizing.py`,
which characterises the models and overwrites every bitcell size with the hand sizing. A device
named in KEEP keeps the size that the file gives it, and the other sizes are chosen around it,
for example `make sizing KEEP="XRA"`. Neither `make` nor a fresh clone runs the sizing by itself,
so another release of the PDK never changes a signed-off size without notice.

A size that can't be drawn or simulated stops make with one line that names the device and the
rule or the model window, and leaves the cell's GDS and netlist as they were. A garbled file, or a
size that is not a positive number, is named with its file and key. For XRA at 0.40 um:

```
sram8t: error: XRA: nfet_01v8 W 0.400 um L 0.150 um is in a model window (W 0.360 to 0.420 um, L 0.150 to 2.000 um) that fails at tt, ss, ff, sf, fs, tt_mm1, tt_mm2, tt_mm3: no model bin: ngspice could not find a valid modelname
```

No test and no planted fault holds a size of the design, so a size change is carried through
`make test` to a verdict on the changed design. The write-access fault and the test of
`make figures` change XAX where the generators read the sizes (`load_sizes` in
`cells/sram8t/layout.py`, which the schematic writer uses too), so they apply whatever the file
holds. A test that needs a size takes it from the current file. The hand figures that the tests
compare with the benches are worked out from the current sizes with the characterisation that
`make sizing` keeps in `design/sizes.json`, whose `hand` entry holds only the figures of the sizes
that the sizing wrote. The read-current goal bounds the read current at ss over the hand value of
the current sizes (row read_current_hand, at least 0.9), so it moves with a size change as well.
Make types out the array's decks again when the bitcell's schematic changes, because the deck of
write_hand copies the write access from it.

For example, a clean clone with XRA at 0.50 um passed `make` and `make test` and was recorded as
runs sram8t-xra050-2026-12-25 and rf8x8-xra050-2026-12-25 (`doc/runs/`). sram8t ended SIGNOFF
PASS with all four planted faults caught on the changed cell (weak_write_access by a write
margin of 0.208 V at fs). Its tile is 7.887 um2, and the read current at ss is 76.0 uA, 1.303 times
the hand value of the new sizes. rf8x8 ended SIGNOFF OPEN with only the rows of `signoff/pending`
open, a read delay of 0.920 ns at ss and a macro of 1323.1 um2. Their digests are those of that
build, so the documents refuse them in a checkout of the committed sizes.

Note that the bitcell generator can't draw a write access longer than 1.34 um, at any width,
because the WWL and W0 li at the left edge then come under li.3. So the fault weak_write_access
(four times the length) can't be drawn for an access longer than 0.335 um, and the test patch of
`make figures` (a length 2.2 times the width) for one wider than 0.60 um. The case is listed in
`tests/misses.md`.

## Layout of the repository

| path | contents |
|---|---|
| `agotile/` | technology table, cell, MOS stack and pair, tap rows and edge tap rows, netlister, netgen comparison |
| `cells/NAME/` | the schematic `NAME.spice` and the generator `layout.py`; the schematics of sram8t, rf8x8 and rf8x8_col are typed out by `schematic.py` beside them, the others are hand-written; `cells/periphery.py` holds what the periphery generators share |
| `tools/` | the project's guard-ring check, its implant check (every tap and diffusion shape inside nsdm or psdm, which encloses it by 0.125 um away from a butting edge, standing in for signoff's drc there), the generation benchmark with its tiling of sram8t, and `signoff_all.sh`, which `make test` uses to run every configuration |
| `design/sizes.json` | the bitcell's device sizes, which the generators and the bitcell's schematic writer read |
| `design/periphery.json` | the periphery's device sizes, set by hand |
| `design/sizing.py` | the hand equations that write `design/sizes.json` when you run `make sizing` |
| `design/model_scan.py` | the scan of the device models that writes `agotile/model_windows.tsv` |
| `design/crossings.py` | the bitcell benches at -40 degC and at 125 degC with 1.62 V, the retention bench at every process there, the hold transient at -40 degC, the array's write bench at four crossings, and their report |
| `design/rc_margin.py` | rf8x8's read at ss and write at ss and fs with the macro extracted with C and with RC, recorded side by side (`make rc-margin`) |
| `benches/` | the bitcell benches: ngspice decks and their Python post scripts or commands |
| `benches/rf8x8/` | the periphery benches, hand-written, the read-path and write decks typed out by `decks.py` beside them, their post scripts, and the write bench |
| `doc/runs/` | the figures of named sign-off runs, which the documents quote, and the digest of each run's build |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests and the fault patches, and `tests/misses.md` lists the tests that fail today, marked as expected failures |
| `doc/` | the datasheet and its generator, the crossings report, the design review table, the budget, the layout pictures and the read plot with its generator |
| `build/` | everything generated, never committed |

## The library

All coordinates are integers in nm on the 5 nm grid. `agotile/tech.py` gives the layer numbers,
the design rules under their SKY130 names and the layer recipe of each device model (nfet_01v8,
nfet_01v8_lvt with lvtn, pfet_01v8 with nwell, pfet_01v8_hvt with hvtp and nwell). A size off the grid or under a rule,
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
`tap_row()` draws a contacted substrate or well tap. Where two gates of a stack differ in width,
the node between them is at least poly.7 plus poly.4 long, and the wider diffusion runs poly.7
past its gate. On output, gaps in the implant, threshold, npc and well layers that are narrower
than their spacing rule are filled, a marker that stops within half its spacing rule of the cell
edge is carried to the edge, and a marker that passes the edge is clipped there, so mirrored
neighbours meet.

`guard_ring()` in `agotile/guard.py` draws a closed p+ substrate ring around a box, contacted to
li and met1 along its length and labelled or pinned on VSS, and `clearance()` and `around()` give
the space that the devices inside need. `tools/guard_ring_check.py GDS CELL` is the project's check
of a drawn ring: it fails unless a closed p+ ring, connected to a VSS label, surrounds every gate
of the cell.

`grid()` in `agotile/tiling.py` places a cell in a mirrored grid, odd rows flipped top to bottom
and odd columns left to right, as the bitcell is drawn to abut. `stack()` stacks such grids of
equal width, and `meet()` checks the seam between two blocks placed side by side. Every pin that
touches an inner seam must meet a pin of the same metal and net across it or a shape that the
parent has drawn over the seam, unless its net is named as an end. A count under 1, a frame off
the grid, stacked cells of unequal width, a pin that no neighbour meets and a pin that meets
another net each raise ValueError.

`agotile.netlist` writes a `.subckt` per cell from the records, with an instance line for each
placed cell (never `m=`), and `agotile.netcompare` compares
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
architecture's device table.

`design/sizing.py` writes `design/sizes.json` when you run `make sizing` (see Changing a size). It
characterises one device of each model at every corner at 27 degC, at four operating points: two
saturated points at half the supply give a threshold and a transconductance for the inverters'
trip points, and a full-gate saturated point and a triode point give the transconductances of a
device with a full gate. The read is decoupled, so no cell ratio protects a read, and the
pull-downs stay at their least size, sized for hold and retention. The write of 0 pits the lvt
access against the hvt pull-up, which stays at its least size and so keeps the pull-up ratio low.
The access is widened until the hand V0 is at least 1.5 times the write-margin limit at every
corner and reaches 0.60 V at tt, where a test holds the hand V0 to the bench. This gives an access
0.54 um wide and a pull-up ratio of 0.78. The stretch goal of the write margin is 0.65 V, but an
access wide enough for a hand V0 of 0.65 V at tt (0.78 um) makes the tile 8.18 um2 against the
area goal of 7.0 um2 and still gives only 0.585 V at sf by hand, so the script keeps 0.60 V. A write of 1 runs with the write
assist off, so Q follows WBL up to the QB inverter's trip point, which is V1. The script also gives
the read current at every corner, and the configuration bounds the simulated read current at ss
from below by a goal at the hand value less 10 %. Two tests compare the hand values with the
benches:

| figure | hand | bench |
|---|---|---|
| V0 at tt | 0.600 V | 0.663 V (write_trip) |
| read current at ss | 54.4 uA | 69.2 uA (read_current) |

The tile is drawn as three vertical diffusions: the write port with the Q pull-down and its write
assist, the read port with the QB pull-down, and the two hvt pull-ups in the nwell on the right.
The QB gate contact stands between the first two diffusions, and the Q and RWL gate contacts
between the second and the pull-ups. The WWL and W0 contacts stand at the left edge, where the
mirrored neighbour's contacts on the same word lines meet them. The substrate tap runs along the
bottom edge under the write port, 0.135 um (half of difftap.3) inside it, so that the tap of the
mirrored row below faces it at difftap.3 and its psdm, which stops at the edge, still encloses it
by the 0.125 um of psd.5b. A well tap stands above the pull-ups. The tile is 3.220 um by
2.475 um (7.97 um2).

### Figures

The table gives the figures of the run sram8t-2026-12-26 (`doc/runs/sram8t-2026-12-26.csv`),
made by `signoff run signoff/sram8t.toml` on the extracted cell at 1.8 V and 27 degC, which ended
SIGNOFF PASS. The leakage rows are judged at tt only, and the retention voltage over 40 mismatch
samples at tt. The figures equal those of run sram8t-2026-12-25, made before the substrate tap
moved 0.135 um inside the tile's edge, but for the area and the 40 mismatch samples. Magic's
extraction lists the same eight devices with the same sizes in another order, and the samples of
the fixed seed fall differently: 0.255 V at worst and 0.142 V at least, against 0.279 V and
0.149 V. Those of run sram8t-2026-12-25 equal those of runs sram8t-2026-12-24d and
sram8t-2026-12-24e, which were recorded before runs kept a digest of their build and their
verdict, and the row read_current_hand is 1.272 at ss (the goal at least 0.9).

| row | limit | stretch goal | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| hold noise margin (V) | at least 0.25 | at least 0.65 | 0.721 | 0.745 | 0.683 | 0.624 | 0.756 |
| read noise margin (V) | at least 0.25 |  | 0.721 | 0.745 | 0.683 | 0.624 | 0.756 |
| write margin (V) | at least 0.25 | at least 0.65 | 0.663 | 0.643 | 0.683 | 0.618 | 0.618 |
| retention voltage (V) | at most 0.6 |  | 0.194 | 0.238 | 0.153 | 0.412 | 0.272 |
| retention voltage, 40 samples at tt (V) | at most 0.6 | at most 0.35 | 0.255 (least 0.142) | | | | |
| hold leakage, stored 0 (nA) | at most 1 | at most 0.01 | 0.0037 | | | | |
| hold leakage, stored 1 (nA) | at most 1 | at most 0.01 | 0.0037 | | | | |
| area (um2) | at most 20 | at most 7.0 | 7.97 | | | | |
| read current (uA) | none |  | 88.0 | 69.2 | 109.5 | 102.7 | 74.0 |
| write margin at -40 degC (V) | at least 0.25 (own row) | | | 0.653 | | | |
| write margin, sweep against butterfly (mV) | at most 10 (own row) |  | 1.5 | 3.9 | 2.7 | 4.2 | 1.0 |
| retention voltage, sweep against bisection (mV) | at most 10 (own row) | | 2.5 | 3.0 | 2.5 | 2.7 | 2.2 |

Each bench is in `benches/`:

| bench | method |
|---|---|
| butterfly | W0 high, word lines low (hold) or RWL high with RBL at VDD (read). Q and QB are forced in turn through a switched resistor, and the margin is the side of the largest square in the smaller lobe, the worse of WBL at 0 and at VDD. |
| write_trip | WWL high, W0 low. WBL is swept in 5 mV steps from the rail that holds the opposite value. V0 is the level at which a held 1 is written to 0 and V1 the level at which a held 0 is written to 1, and the margin is min(V0, VDD - V1). The trips are found again from the butterfly in the write condition, by bisection. |
| drv | The hold butterfly at a reduced VDD, with WBL at 0 and at VDD. The retention voltage is the lowest VDD at which the smaller lobe is above zero, by bisection to 5 mV, and the lobe must also be open every 25 mV from 5 mV to 200 mV above that figure and at the full supply. At every corner a DC sweep of VDD downward from each stored value is the second method, and a point at the metastable point while the butterfly is open is reported as a convergence failure. |
| leakage | Hold, RBL at VDD, WBL at 0 and at VDD. The static power delivered by every source over VDD, the worse WBL level for each stored value. The current delivered at VDD must equal the current sunk at 0 within 1 %. |
| read_current | Stored 0, RWL high, RBL at VDD. The current that the RBL source delivers into the read stack. |
| drv_hold | Run by the crossings at -40 degC only, no row. Four copies, each stored value at both WBL levels, are ramped down to a reduced supply in 100 s, held there for 10,000 s, and ramped back to 1.8 V in 100 s with at least 100 time steps. Each copy must be VDD/4 apart with its value's sign at the end of the hold (VDD the reduced supply) and after the restore (VDD the full supply). The figure is the lowest reduced supply that every copy survives, by bisection to 5 mV, checked with a maximum step a decade smaller and with a hold ten times shorter. gmin is 1e-18 S. |

The write trip and the retention voltage follow one branch of a bistable circuit through a DC
sweep. Deck runs of `signoff` use ngspice's HSPICE compatibility, in which every sweep point is
solved from scratch, so these two benches run as commands that drive ngspice through its shared
library. Each prints its second method beside it, and the rows write_methods and drv_methods of
`signoff/sram8t.toml` require the two to agree within 10 mV.

Every DC bench sets gmin to 1e-15 S. At ngspice's default of 1e-12 S, gmin carries about 2 pA per
junction at 1.8 V, as much as the cell leaks, and more than the devices near the retention voltage
at -40 degC. The forcing resistors of the butterfly are switched off at 1e18 Ohm, because at
1e15 Ohm they conduct as much as gmin. With these settings the retention voltage at 27 degC is the
same with gmin a decade lower, at 1e-16 S, within one bisection step (3.4 mV at ss, none at the
other processes, run crossings-2026-12-24d). In run sram8t-2026-12-24b, with the default gmin and
the resistors at 1e15 Ohm, the figures were 0.419 V at sf and 0.243 V at fs.

The lobes of a butterfly are those of the two stored values. Each value's lobe runs from its stable
point, where Q and QB are at least VDD/4 apart, to the nearest metastable point. At -40 degC and
near the retention voltage the transfer curves are not monotonic, and the butterfly can show a third
stable point between the two values. Its lobes belong to no stored value and are not counted.

## rf8x8 periphery

The column and row cells of the register file are drawn with agotile and signed off in
`signoff/rf8x8.toml` (drc, lvs and pex of each). Each generator draws the bitcell first and takes
its width, its met2 tracks and its met3 word lines from it, so a change of the bitcell carries into
the periphery. The sizes are set by hand in `design/periphery.json` and checked by the benches.

| cell | function | width x height (um) | ports |
|---|---|---|---|
| col_pre | pfet from VDD to RBL, on while PRE_N is low | 3.220 x 1.600 | PRE_N (met3), RBL, VDD |
| col_keeper | pfet legs from VDD to RBL gated by SENSE_N: a weak leg on at every code, and legs of weight 1 and 2 enabled by KT0 and KT1 | 3.220 x 8.275 | KT0, KT1 (met3), SENSE_N, RBL, VDD, VSS |
| col_sense | sense inverter from RBL to SENSE_N with a high trip point, and an output inverter to Q | 3.220 x 4.740 | RBL, SENSE_N, Q, VDD, VSS |
| col_wdrv | two inverters from D to WBL | 3.220 x 3.190 | D, WBL, VDD, VSS |
| row_w0 | W0 = not WWL for its row: a wide nfet pulls W0 down as WWL rises, and a weak long pfet lets it rise about 0.9 ns after WWL falls | 2.885 x 2.475 | WWL, W0 (met3), VDD, VSS |

The column cells are exactly one bitcell wide, and row_w0 exactly one bitcell high. Bit lines,
supplies, SENSE_N, Q and D run on met2 at the bitcell's track positions, and the shared controls
on met3 from edge to edge. col_pre's gate contact stands under the bitcell's WBL track, which
col_pre does not carry, so that the column can run its VSS strip through it.

The benches run on the extracted cells at every corner. The figures are from run
rf8x8-2026-12-26b (`doc/runs/rf8x8-2026-12-26b.csv`), and the keeper currents from the keeper
bench's log of that run; runs rf8x8-2026-12-24e and rf8x8-2026-12-24, made before the edge taps
moved, give the same figures at the precision shown.

| row | bound | worst | where |
|---|---|---|---|
| sense trip point (V) | at least 0.9 | 0.954 | sf |
| keeper current at code 3 over the read-stack current, RBL at half the supply | at most 0.3 | 0.173 | fs |
| least rise of the keeper current from one code to the next (uA) | at least 0.5 | 1.75 | sf |
| RBL held by the weak leg alone against eight cells storing 0, in DC (V) | at least 1.62 | 1.80 | every corner |
| Q of an sram8t after col_wdrv writes 0, then 1, in 2 ns WWL pulses (V) | at most 0.18, at least 1.62 | 4e-7, 1.80 | every corner |
| W0 with WWL low, and high (V) | at least 1.62, at most 0.18 | 1.80, 2e-9 | every corner |
| precharge of RBL loaded by eight cells to 90 % (ns) | at most 1.0 | 0.19 | ss |

| code | 0 | 1 | 2 | 3 | read stack |
|---|---|---|---|---|---|
| keeper current at fs, RBL at 0.9 V (uA) | 3.28 | 6.36 | 8.53 | 11.61 | 67.2 |

The weak leg alone, at about 3 uA, holds RBL at the supply against eight leaking cells at every
corner (row keeper_hold).

## rf8x8

The register file holds eight data columns and a replica column, each an `rf8x8_col`, with one
row_w0 driver per row at the left and a closed p+ guard ring on VSS around the whole macro.
`cells/rf8x8_col/layout.py` stacks, from the bottom, col_sense, col_keeper, col_pre, eight sram8t
rows with every odd row mirrored, and col_wdrv, so the array's bottom and top rows both show their
tap edge. col_pre carries no VSS, so the column draws the VSS strip through it. WBL ends at the
array's bottom and RBL at its top. `cells/rf8x8/layout.py` places the nine columns with every odd
column mirrored, so neighbours share their well or their word-line contacts, and the eight drivers
to their left. Both generators tile with `agotile.tiling`, which checks every seam.

The replica is the fifth column, between D3 and D4. Its col_wdrv has D tied to VDD, so every row
write also writes a 1 into it, and its Q is REP. It sits in the middle so that it has data
columns on both sides, as every data column but the two at the ends has. The calibration reads a
replica row while the neighbouring data columns discharge, and a replica beside the ring would have
only one such neighbour.

| pin | metal and edge | meaning |
|---|---|---|
| RWL0 to RWL7 | met3, left | read word lines, one high at a time |
| WWL0 to WWL7 | met3, left | write word lines, one high at a time |
| PRE_N | met3, left | precharge while low |
| KT0, KT1 | met3, left | keeper trim code, shared by all nine keepers |
| D0 to D7 | met2, top | write data |
| Q0 to Q7 | met2, bottom | read data: valid from the read delay after RWL rises until PRE_N falls; after a read of 0, Q is back above 90 % of the supply up to 1.77 ns after PRE_N falls (ss), so it is not high at once in the precharge that follows |
| REP | met2, bottom | the replica column's output |
| VDD | met3 bus along the top edge | 1.8 V |
| VSS | met3 bus along the bottom edge | ground, and the guard ring |

The column's ports carry no brackets: RWL0 to RWL7, WWL0 to WWL7, W0_0 to W0_7 (each row's write
assist gate, driven by its row_w0), PRE_N, KT0, KT1, D, Q, VDD and VSS. The macro keeps the W0
lines inside. Bus names for the pins are the views' business.

The macro is 33.705 um by 39.445 um, 1329.5 um2 or 20.8 um2 per bit, and the column 3.220 um by
37.605 um (run rf8x8-2026-12-26b). The stretch goal of 1024 um2 is missed. The 72 bitcells take
574 um2 and the periphery of the nine columns 516 um2, of which the keeper takes 240 um2. The
row_w0 column is 2.885 um wide, 0.42 um wider than before the write repair (see Write), which
costs 16.6 um2.

![rf8x8 layout](doc/img/rf8x8_layout.png)

The picture is made by `make pictures` (`doc/layout_picture.py`) from `build/gds/rf8x8.gds`.

Both schematics are typed out by `schematic.py` beside them. A test writes each again and finds
it unchanged, and another compares the netlister's output with each in netgen. In
`signoff/rf8x8.toml` the column and the macro pass drc on the full deck, lvs against their
schematics with every pin and device size, flattened through sram8t and the periphery cells, and
pex with `parasitics = "c"`. Four planted faults of the layout are caught. A read-bitline via left
out of col_sense fails lvs. The macro drawn without its ring fails `tools/guard_ring_check.py`,
which passes on the clean macro in the tests. col_wdrv drawn without the psdm over its top p-tap
fails `tools/implant_check.py` (deleted_tap_implant_check), and so do the edge taps carried on to
their cells' bottom edges (edge_tap_on_edge_check). The implant check finds every tap and
diffusion shape inside nsdm or psdm, enclosed by it by 0.125 um away from a butting edge (psd.5a,
psd.5b, nsd.5a, nsd.5b), and passes on every drawn cell in the tests. The copy without the psdm is
a fault of its own for drc too (deleted_tap_implant). A `signoff run --only drc,lvs` on a patched
copy passed both drc and lvs, and in the sign-off drc does not catch the fault, so it stands open
in `signoff/pending` with a reason that starts with 'tool:' and the implant check stands in. A
`signoff run --only drc` passed the copy whose edge taps run on to the edge too. Every edge tap, in
sram8t, col_sense, col_keeper, col_wdrv and row_w0, stands 0.135 um inside its cell's edge, so that
each cell meets psd.5b alone and two edge taps face each other across a seam at difftap.3.
`doc/budget.rst` gives the time and core-minutes of these checks on 2 cores.

### Operation

The macro has no clock. A read and a write are each a sequence of levels on its pins, and a
controller is designed to the times below. They come from the benches on the extracted macro at
1.8 V and 27 degC, run rf8x8-2026-12-26b, and where the five corners differ the slowest is given
with its corner. One read and one write may run in
the same cycle on two different rows, never on the same row, and at most one RWL and one WWL are
high at a time.

| step | what the pins do | time | bench and corner |
|---|---|---|---|
| precharge | PRE_N low, every RWL low. RBL rises to the supply, and Q rises with it. | RBL of a column of eight cells at 90 % of the supply 0.19 ns after PRE_N falls | pre, ss |
| precharge after a read of 0 | as above, but SENSE_N must first fall through the sense nfet before Q rises and the keeper's legs turn on again | Q above 90 % of the supply 1.77 ns and SENSE_N below 10 % of it 3.08 ns after PRE_N falls (ss). The shortest precharge after a read of 0 is the SENSE_N time, by the plan's rule that SENSE_N be below 10 % when PRE_N rises: 2.61 ns at tt, 3.08 ns at ss, 2.27 ns at ff, 2.46 ns at sf and 2.79 ns at fs | read (rows sense_recovery and q_recovery), every corner, code 3 |
| read | PRE_N rises, then one RWL rises. RWL must fall again before PRE_N falls. The read bench raises RWL 0.5 ns after PRE_N, each edge in 100 ps, and lets RWL fall 0.2 ns before PRE_N. | Q valid from the read delay after RWL's 50 % point until PRE_N next falls: 0.999 ns with 10 fF on Q and 1.291 ns with 50 fF at ss, code 3 (0.979 ns at code 0) | read, ss |
| held read | PRE_N and RWL stay high for as long as you like | a read of 1 holds Q at the supply without a time limit | long_hold, every corner, code 0 |
| write | hold D at the value and raise one WWL. That row's W0 falls with it. | WWL high for at least 0.414 ns (write_pulse, fs) with 50 ps edges at the WWL pin, judged in the back-to-back sequence below on every cell of the row (0.391 ns with D and the other word lines held still). A slower edge, such as a small standard-cell buffer's, needs a longer pulse. Use at least 0.83 ns at 1.8 V (at -40 degC and 1.62 V it fails to write a 1 at ss and fs). That is twice the worst with those edges, and the calibration fill and the pattern test will use it. | write, fs |
| D setup and hold | D at its new value when WWL starts to rise (the bench sets D 0.1 ns before). D may change as WWL falls through half the supply, with 50 ps edges, and the next row's WWL may rise at that moment: a hold of 0 ns at the 50 % points. | the sequence that write_pulse is judged in: as WWL0 falls, every D goes to the other value and WWL1 rises for a 0.5 ns write of row 1 | write, every corner |
| W0 release | after WWL falls, row_w0 keeps that row's W0 low | W0 back through half the supply 0.77 to 1.09 ns after WWL falls (1.091 ns at sf). Until then the written cell's Q pull-down is off. | write (row w0_release), every corner |
| keeper code | KT1 and KT0 | tie both high (code 3) until the calibration exists. The read delay is bounded at code 3, and the code-3 keeper current is at most 0.173 of the read-stack current (fs). long_hold and read_disturb are judged at code 0, the weakest, and are not run at code 3. | read and keeper, every corner |

### Read path

The read bench (`benches/rf8x8/read.sp`, post script `benches/rf8x8/read_delay.py`) runs on the extracted
macro. The delay runs from RWL7 at 50 % at its pin to Q7 at 50 % at its pin, reading a 0 from row 7
of column 8. Row 7 is the top row, farthest from col_sense along RBL, and column 8 is the rightmost,
farthest from the word-line pins. The other rows of every data column hold 1, and the replica holds
1. The keeper is at code 3, the strongest, so the figure bounds the delay at whatever code the
calibration picks. The bench starts from the precharged operating point, raises PRE_N in 100 ps at
0.5 ns and RWL7 in 100 ps at 1.0 ns, and loads every Q and REP with 10 fF. It simulates three
transients with a 5 ps maximum step: at code 3 for 9.5 ns, in which RWL7 falls at 3.5 ns and PRE_N
at 3.7 ns for the recovery below, then for 3.5 ns each at code 0 and at code 3 again with 50 fF on
every Q and REP. It fails if SENSE_N is above 10 % of the supply when PRE_N rises. On the
ss deck of run rf8x8-2026-12-24c, a 0.5 ps step moved the delay by 0.2 ps and a 50 ps step by 2 ps.
With gmin at 1e-13 S or at 1e-11 S, or reltol at 1e-4, in place of ngspice's defaults, each of the
three delays at ss is the same to 0.01 ps (run readpath-aids-2026-12-24, `doc/runs/`).

| corner | code 3, 10 fF (ns) | code 0, 10 fF (ns) | code 3, 50 fF (ns) | RBL when SENSE_N crosses 0.9 V, code 3 (V) |
|---|---|---|---|---|
| tt | 0.763 | 0.748 | 0.995 | 0.360 |
| ss | 0.999 | 0.979 | 1.291 | 0.352 |
| ff | 0.604 | 0.593 | 0.794 | 0.367 |
| sf | 0.674 | 0.662 | 0.881 | 0.277 |
| fs | 0.893 | 0.875 | 1.161 | 0.463 |

The figures are from run rf8x8-2026-12-26b (`doc/runs/rf8x8-2026-12-26b.csv`), 2.6 to 4.6 ps above
those of run rf8x8-2026-12-25d, made before the edge taps moved inside the cells' edges and each
bitcell grew 0.11 um taller. The specification's limit of 1.5 ns at ss holds for the 10 fF load of
the rows read_delay and read_delay_all, with 0.999 ns, and the stretch goal of 0.5 ns at ss is missed. The 50 fF column is the printed row
read_delay_q50. The 40 fF more on Q adds 0.29 ns at ss, through the output inverter that drives Q,
so a design that loads Q more heavily must allow for it.

![rf8x8 read at ss](doc/img/rf8x8_read_ss.png)

The picture is made by `make read-plot RUN=rf8x8-2026-12-26b` from the run's waveforms at ss,
after it checks that they give the run's delay. It shows the recovery that follows the read too.

The same session gives a hand estimate. RBL has 29.1 fF at 1 GHz in the read state (the imaginary
part of its admittance in the extracted macro). The read stack draws 63.2 uA and the code-3 keeper
delivers 9.2 uA, both with RBL at half the supply, and the sense trip is 0.987 V, so RBL reaches the
trip after 29.1 fF x 0.813 V / 54.0 uA = 0.438 ns. The sense inverter then takes 0.386 ns and the
output inverter 0.168 ns, both measured on an extracted col_sense with a code-3 col_keeper on
SENSE_N, 10 fF on Q and RBL falling 1.8 V in 1 ns. The estimate of 0.992 ns at ss is within 1 % of
the bench, and a test holds the two within a third of each other.

The sense stage is about 40 % of the delay, and it is why the 0.5 ns goal is missed. SENSE_N
carries the gates of the keeper's long-channel legs (31.2 fF at 1 GHz), and as RBL falls it pulls
SENSE_N down to -0.23 V through the wide sense pfet's gate-drain capacitance, so RBL is at 0.35 V,
well below the trip, when SENSE_N reaches half the supply.

After a read of 0 the column is not ready at once. In the code-3 transient RWL7 falls at 3.5 ns
and PRE_N at 3.7 ns, once RBL has reached 0. The precharge brings RBL back within about 0.4 ns,
but SENSE_N must then be discharged through the sense inverter's nfet, and only as it falls do Q
rise and the keeper's legs turn on again. The bench times, from PRE_N falling through half the
supply, SENSE_N falling below 10 % of the supply (row sense_recovery) and Q rising above 90 % (row
q_recovery), both printed at every corner (run rf8x8-2026-12-26b). By the plan's rule that SENSE_N
be below 10 % of the supply when PRE_N rises, sense_recovery is the shortest precharge after a read
of 0; no bench reads again after a precharge that short.

| corner | SENSE_N below 10 % (ns) | Q above 90 % (ns) | RBL at 90 % to SENSE_N at 10 % (ns) |
|---|---|---|---|
| tt | 2.61 | 1.43 | 2.28 |
| ss | 3.08 | 1.77 | 2.69 |
| ff | 2.27 | 1.21 | 1.98 |
| sf | 2.46 | 1.53 | 2.08 |
| fs | 2.79 | 1.36 | 2.49 |

The discharge is most of it, and a hand estimate checks it at ss (bench sense_hand, deck
`benches/rf8x8/sense_hand.sp`, row sense_discharge_estimate). An extracted col_sense with RBL at
the supply, a code-3 col_keeper on SENSE_N and 10 fF on Q, with SENSE_N held by a source at 10 % to
100 % of the supply in 5 % steps, gives at each level the current that the sense nfet sinks
(9.4 uA at 10 % to 30.7 uA at the supply, ss) and SENSE_N's capacitance at 10 MHz (19 to 24 fF
with SENSE_N at 70 % of the supply or more, 57 fF at 10 %, where the keeper's long-channel legs
are on). The integral
of C dV over that current, from the supply, where SENSE_N stands when RBL passes 90 % of the supply
(1.80 V at ss), down to 10 % is 2.742 ns against 2.688 ns from the bench, and a test holds the two
within a third of each other. The capacitance must be taken at a low frequency: the same copy at
1 GHz gives 34 fF with SENSE_N at 10 % of the supply against 57 fF at 10 MHz, so the capacitance
with the keeper's long-channel legs on does not follow 1 GHz, and the estimate on the 1 GHz
capacitances is 1.84 ns, a third short (run sense-cap-2026-12-25, `doc/runs/`, which lists both
at every level). With a maximum step of
50 ps or of 0.5 ps in place of 5 ps, the recovery times at ss move by at most 3 ps (run
recovery-step-2026-12-25, `doc/runs/`). Note that the pattern test's precharge and the calibration's
trial precharge must cover the SENSE_N time at every corner and crossing they run at.

A read of 1 may be held without a time limit. Bench long_hold finds the operating point of the
macro with PRE_N and RWL7 high, row 7 storing 1 and the other rows storing 0 in every data column,
the keeper at code 0, D at 0 and gmin at 1e-15 S. Its post script checks that every latch kept its
value in the solution. Every Q and every RBL is at 1.80 V at every corner (row long_hold), and
stays there with gmin at 1e-14 S and at 1e-16 S (run readpath-aids-2026-12-24).

Bench read_disturb holds the same read of 1 at code 0 while every D falls, in two cycles of one
114 ns transient with a 50 ps maximum step. In the first, D falls alone. Between the cycles row 6
is written with 1, and in the second D falls while WWL6 is high, so the read is held through a
write of 0 over a 1 in the next row. Each read is held for 50 ns after D falls, and the post script
checks that the write happened. A read counts as held while RWL7 is above 90 % of the supply, so
the coupling of RWL7's own edges into RBL, which comes with the start and the end of a read, is
left out. The least Q of the eight data columns is 1.7998 V at every corner (row read_disturb),
and the least RBL of column 8 in the held reads is 1.7967 V at sf and 1.7968 to 1.7971 V at the
other corners, about 3 mV below the supply just after D falls (printed row read_disturb_rbl, run
rf8x8-2026-12-24g). With a maximum step of 5 ps and of 500 ps the least Q is the same to 0.05 mV
and the least RBL to 0.2 mV at every corner, and with reltol at 1e-4 at ss too (run
readpath-aids-2026-12-24). Up to run rf8x8-2026-12-24f a held read ran to RWL7's 50 % point on
its fall, and the least RBL there, 1.795 V with the 50 ps step (run rf8x8-2026-12-24c, as printed),
was RWL7's falling edge pulling RBL down at the window's end: with a 5 ps step the same window gives
1.7929 to 1.7933 V (run readpath-aids-2026-12-24).

### Write

A write must leave the latch holding the new value once WWL has fallen, so the write bench times
the shortest WWL pulse that does, rather than Q crossing half the supply while the access still
drives it. The bench (`benches/rf8x8/write_pulse.py`, deck `benches/rf8x8/write.sp`) writes into
row 0 of the extracted macro, the bottom row, farthest along WBL from col_wdrv at the top of each
column. D is driven at its pins through col_wdrv, and W0 comes from row_w0. Every data cell starts
with the old value and every D carries the new one, so the other rows hold the opposite of the
value written. The replica holds 1, but its cell in row 0 starts with the old value too, so that
a write of 1 flips it. Every Q and REP carries 10 fF. WWL0 rises at 0.1 ns with 50 ps edges.

Each trial runs in the back-to-back sequence that a user runs: as WWL0 falls through half the
supply, every D goes to the other value with a 50 ps edge and WWL1 rises for a 0.5 ns write of
row 1, which already holds that value, so that no flipping cell of row 1 slows the edge on WBL.
D's edge and WWL1's rise start 0.5 ps before WWL0's fall does, because two pulse corners at the
same instant stopped ngspice, and the earlier change leaves D the shorter hold. The latch of every
cell of row 0, the eight data columns and the replica, is judged 2.5 ns after WWL0 falls through
half the supply: Q and QB must be at 90 % and 10 % of the supply with the value written (1 for the
replica, whose D is tied to 1), a latch between the levels counts as not written, and W0 must by
then be above 90 % of the supply again. A trial writes only when all nine cells hold their value,
so the figure is the worst of the nine. The bench checks in each trial that D and WWL1 change
within 1 ps of WWL0's fall and that WWL1 stays high for 0.5 ns.

The pulse width at half the supply is found by bisection. A 0.05 ns triangle, the shortest the
edges allow, must not write, the upper end starts at 1 ns and doubles at most four times, and eight
halvings follow, so the last interval is 3.7 ps below 1 ns. The transient step is at most 10 ps.
The row write_pulse takes the worse of a write of 1 into columns of zeros and a write of 0 into
columns of ones, at most 0.5 ns at every corner. The bench prints the column of the worst cell in
the longest pulse that did not write. The same bisection with D and the other word lines held
still, judged on the far cell (column 8) alone, as the bench judged before, is printed beside it
(row write_pulse_quiet), and the W0 release and the QB fall come from a quiet write of 1. With a
maximum step of 1 ps (`--at step_ps=1`, run write-step1-2026-12-24 on the build of run
rf8x8-2026-12-24e, in the quiet condition), write_pulse at tt and fs is the same to the last digit,
and the write of 0 at tt moves by one last interval.

A write of 1 is the slow one. Q rises only to the supply less the lvt access threshold, about
1.1 V at tt, and QB falls through XPD2. Before the change, row_w0 raised W0 about 0.15 ns after
WWL fell, XTWA turned on, and XPD1, whose gate QB was still high, pulled Q back to 0. row_w0 now
keeps W0 low for about 0.9 ns after WWL falls, with a wide nfet (1.26/0.15 um) that pulls W0 down
as WWL rises and a weak long pfet (0.42/0.50 um) that lets it rise slowly, so QB can finish
falling before the Q pull-down returns. This was chosen over a lower QB trip (a wider XPD2), which
would change the bitcell and its write margin, retention and area rows, and over a NOR of WWL and
a delayed WWL, which would need eight devices a row for the same delay. The cost is 0.42 um of
width in the row_w0 column, 16.6 um2 of the macro (1.2 %), and nothing in the bitcell, whose rows
are unchanged. Note that for the W0 delay after a write the written cell's Q pull-down stays off,
so a stored 0 is held on Q's own capacitance until W0 rises.

| corner | quiet, before (ns) | quiet, after (ns) | write of 0, quiet after (ns) | W0 release before, after (ns) | QB fall 90 % to 50 % after (ns) |
|---|---|---|---|---|---|
| tt | 0.250 | 0.154 | 0.080 | 0.147, 0.924 | 0.079 |
| ss | 0.425 | 0.284 | 0.098 | 0.174, 1.066 | 0.164 |
| ff | 0.176 | 0.109 | 0.065 | 0.131, 0.801 | 0.046 |
| sf | 0.180 | 0.106 | 0.072 | 0.173, 1.093 | 0.042 |
| fs | 0.510 | 0.395 | 0.087 | 0.129, 0.777 | 0.250 |

The figures after the change are from run rf8x8-2026-12-24e and those before from run
write-before-2026-12-24 (`doc/runs/`), the same bench in the quiet condition on the build with the
earlier row_w0 (pfet 0.84/0.15 um, nfet 0.42/0.15 um).

The sequence then lengthens the write of 1 (run rf8x8-2026-12-25d, and run rf8x8-2026-12-26b gives
the same figures and worst columns on the current layout). The quiet figures of run rf8x8-2026-12-25d
are those of run rf8x8-2026-12-24e at every corner but fs, where the write of 1 is one last
interval (3.7 ps) shorter. The quiet condition's deck differs from the earlier one in two ways: D
comes from pulse sources, whose corners add time steps, and the replica's cell in row 0 flips in a
write of 1 too. Which of the two moves the figure at fs was not traced.

| corner | write of 1, quiet (ns) | write of 1, sequence (ns) | write of 0, quiet, sequence (ns) | write_pulse (ns) | worst column, write of 1, of 0 |
|---|---|---|---|---|---|
| tt | 0.154 | 0.172 | 0.080, 0.080 | 0.172 | 8, 5 |
| ss | 0.284 | 0.325 | 0.098, 0.098 | 0.325 | 0, 5 |
| ff | 0.109 | 0.113 | 0.065, 0.069 | 0.113 | 8, 5 |
| sf | 0.106 | 0.109 | 0.072, 0.076 | 0.109 | 8, 5 |
| fs | 0.391 | 0.414 | 0.087, 0.087 | 0.414 | 8, 5 |

The design review's probe (S1) found the latch nearly balanced when WWL0 falls at the shortest
pulse, with nothing pulling Q down until W0 rises, so that WBL's falling edge kicks it back and
WWL1's rise couples into W0 of row 0; this bench did not separate the two. The limit is met at
every corner with 50 ps WWL edges at the pin (0.414 ns at fs).

The worst column (rows write1_worst_column and write0_worst_column) is that of the cell furthest
from its value in the longest pulse that did not write, 3.7 ps under the figure. Cells within 1 mV
of each other there, such as cells still at the old rails, are told apart by how far each got when
WWL0 fell, and an exact tie goes to the lower column. In that trial two to eight of the data
columns are still unwritten in the write of 1, and two to eight in the write of 0 (the write
bench's log of run rf8x8-2026-12-26b lists them), so their shortest pulses lie within
one last interval of each other, and the bench does not tell them apart further. The calibration's fill and the pattern test must use a WWL pulse of
at least twice the worst figure, 0.83 ns.

A hand estimate checks the bench's QB fall at ss (bench write_hand, row write_estimate). QB has
3.83 fF at 1 GHz in the extracted macro. With Q held at the supply less the access's threshold
(the model's vth of a copy of XAX at its own source level, 1.024 V at ss), a copy of the bitcell
draws 18.9 uA from QB held at 70 % of the supply, so QB falls from 90 % to 50 % in
3.83 fF x 0.72 V / 18.9 uA = 0.146 ns, against 0.164 ns from the bench. A test holds the two
within a third of each other.

At the crossings (`make crossings`, run crossings-2026-12-25 in `doc/crossings.rst`, made before the
edge taps moved inside the cells' edges) the write in the sequence takes 0.469 ns at ss, -40 degC,
1.8 V (0.417 ns quiet, and 0.544 ns quiet before the row_w0 change), 0.143 ns at ff, 125 degC, 1.62 V (0.135 ns quiet), 0.455 ns at ss, 125 degC,
1.62 V (0.406 ns quiet), and 3.75 ns at fs, -40 degC, 1.62 V (3.66 ns quiet). The last is the
cell's own limit. There Q reaches only 0.776 V, the supply less a threshold of 0.844 V, and at that
level the QB inverter's pfet still outruns XPD2, so QB falls only as Q creeps up below threshold. A
longer W0 delay can't help, and a lower QB trip, which changes the bitcell, was not tried. The write
of 1 also fails with the 0.83 ns pulse at ss, -40 degC, 1.62 V, for the same reason (`make crossings`
does not run that crossing). The case stands in `signoff/pending`.

### C and RC

CI extracts the macro with capacitance only (`parasitics = "c"`, set through the configuration's
`[vars]`). `make rc-margin RUN=rc-margin-NAME` (`design/rc_margin.py`) runs the read at ss and the
write at ss and fs on one build twice, with C as CI does and with wire and contact resistance too
(`signoff sim ... -D parasitics=rc`), and writes both to `doc/runs/RUN.csv`. Run
rc-margin-2026-12-26, on the build of run rf8x8-2026-12-26b:

| bench, corner | row | C (ns) | RC (ns) | RC over C |
|---|---|---|---|---|
| read, ss | read_delay | 0.999 | 1.056 | 1.057 |
| read, ss | read_delay_code0 | 0.979 | 1.032 | 1.055 |
| read, ss | read_delay_q50 (50 fF on Q) | 1.291 | 1.369 | 1.061 |
| read, ss | sense_recovery | 3.080 | 3.223 | 1.047 |
| read, ss | q_recovery | 1.767 | 1.870 | 1.058 |
| write, ss | write_pulse (write of 1) | 0.325 | 0.332 | 1.023 |
| write, ss | write0_pulse | 0.098 | 0.121 | 1.227 |
| write, ss | write_pulse_quiet | 0.284 | 0.291 | 1.026 |
| write, fs | write_pulse (write of 1) | 0.414 | 0.429 | 1.036 |
| write, fs | write0_pulse | 0.087 | 0.106 | 1.213 |
| write, fs | write_pulse_quiet | 0.391 | 0.406 | 1.038 |

Every limit still holds with RC: the read delay at ss is 1.056 ns against 1.5 ns, and write_pulse
at fs 0.429 ns against 0.5 ns, so 71 ps are left there instead of 86 ps. The write of 0 grows the
most, by about a fifth, but it stays the shorter write. The design review (S3) found the long
lines on met2 and met3 with under 0.4 ps of trunk RC, and the cost in the diffusion contacts
(185 and 585 ohm) and the local li and poly; this run did not split the cost further. CI keeps C
because RC costs several times as much: in this run, six at a time on the machine's cores while
other runs shared them, the read at ss took 660 s with RC against 89 s with C, and the write
2305 s and 2218 s against 278 s and 274 s, extraction included (the run's file gives each), where
the whole rf8x8 sign-off in CI takes about 7 minutes on 2 cores. The write bench allows 60 minutes
a corner (`minutes = 60` in `signoff/rf8x8.toml`), because a first RC run of it at ss stopped at
signoff's default of 30 minutes; in this run it took 38.

`make bench` prints the time to write rf8x8 (GDS and SPICE) and a 64x64 mirrored tiling of sram8t,
each as a whole process, with the cell counts and the ratio to an 8x8 tiling. The plan asks for
under 2 s and under 10 s, growing linearly. It is a benchmark and fails nothing.

## Status

The sign-off of sram8t ends SIGNOFF PASS: drc, lvs, pex, every row of the specification at every
corner, the project's own rows, the read-current goal and the four planted faults. The stretch
goals of the hold noise margin (0.65 V, 0.624 V at sf), the write margin (0.65 V, 0.618 V at sf and
fs) and the area (7.0 um2, 7.97 um2) are missed, and they stand in `signoff/pending`, which holds
every row, cell, view and fault that is not built or not met yet. `doc/datasheet.rst` is the user's
datasheet of run sram8t-2026-12-26. `doc/crossings.rst` gives the bitcell's figures at -40 degC and
at 125 degC with 1.62 V, and the retention voltage at every process at both, whose worst case is
0.464 V at sf and -40 degC. At -40 degC the DC figure moves with gmin at tt, ss and fs, so a hold
transient (bench drv_hold, 10,000 s at the reduced supply, gmin 1e-18 S, run crossings-2026-12-24d)
is the second method there. It gives 0.241 V at tt and 0.276 V at ss, below the DC figures of
0.265 V and 0.351 V, which therefore stand. At fs it gives 0.211 V, 13.7 mV above the DC figure of
0.197 V, and that case stays in `signoff/pending` with both figures, as do the continuation sweep's
differences from the bisection at -40 degC at tt (13.1 mV) and fs (67.0 mV), above the 10 mV that
the row drv_methods allows at 27 degC. These crossing runs were made before the edge taps moved
inside the cells' edges. On the current layout `make crossings` (run crossings-2026-12-26) stopped
at the retention bench at sf, -40 degC, 1.8 V, whose continuation sweep restarted a point from
scratch, and wrote no report; that case stands in `signoff/pending` too. The sign-off of rf8x8 passes
drc, lvs and pex of every cell including the column and the macro, every periphery row, the read
delay at ss, long_hold, read_disturb and write_pulse (in the back-to-back sequence) at every corner
and four of the five planted faults of the array, and ends SIGNOFF OPEN, because the calibration
and the pattern test are not written yet and because signoff's drc passes a p-tap without its
implant (a 'tool:' row, with `tools/implant_check.py` standing in). The write at fs, -40 degC, 1.62 V takes 3.75 ns in
the sequence, over the 0.5 ns of write_pulse, and stands in `signoff/pending`.
`doc/design_review.rst` lists the review findings with the test or run that covers each.
