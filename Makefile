# agotile build and sign-off

SIGNOFF ?= signoff
CELLS := sram8t col_pre col_keeper col_sense col_wdrv row_w0 rf8x8_col rf8x8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := butterfly write_trip drv leakage read_current
RF8X8_DECKS := $(patsubst %,benches/rf8x8/%.sp,read sense_hand long_hold read_disturb write write_hand)

export PYTHONPATH := $(CURDIR)

# Python environment, the active one or .venv in the checkout
ifdef VIRTUAL_ENV
VENV := $(VIRTUAL_ENV)
else
VENV := $(CURDIR)/.venv
endif
PYTHON := $(VENV)/bin/python3

# Export the environment and put it first on PATH, so that the benches that signoff runs as
# python3, and the builds in its fault copies, use the same packages.
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(PATH)

# The install stamps live in the environment and carry the checksum of pyproject.toml, so a fault
# copy of the checkout finds its packages installed and never installs into this environment.
RELEASE := $(firstword $(shell cksum < pyproject.toml))
PACKAGES := $(VENV)/agotile-test-$(RELEASE).stamp
DOCS := $(VENV)/agotile-docs-$(RELEASE).stamp

.PHONY: all packages gds netlists sizing figures test pytest bench signoff record datasheet read-plot pictures crossings rc-margin clean

# The benches, the sizing and signoff read the models under $(PDK_ROOT)/sky130A. Check it before any
# tool runs, because a missing kit otherwise shows up as a failed include deep in a bench's log.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK_GOALS := all figures test pytest signoff sizing crossings rc-margin
ifneq ($(filter $(PDK_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/.),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A kit (no $(PDK_ROOT)/sky130A/libs.tech/combined); set PDK_ROOT to the folder that holds sky130A)
endif
endif

all: figures

# Create .venv. Remove it again on failure, because python3 -m venv leaves a half-made one when ensurepip is missing.
$(CURDIR)/.venv/pyvenv.cfg:
	python3 -m venv $(CURDIR)/.venv || { rm -rf $(CURDIR)/.venv; exit 1; }

# Python packages, installed once per environment
packages: $(PACKAGES)

$(PACKAGES): | $(VENV)/pyvenv.cfg
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

gds: $(PACKAGES) $(CELLS:%=build/gds/%.gds) cells/sram8t/sram8t.spice $(RF8X8_DECKS)

netlists: gds

# The committed sizes stand until you ask for a new sizing. KEEP names devices whose sizes in
# design/sizes.json stay as they are: make sizing KEEP="XRA XRWA"
sizing: $(PACKAGES)
	$(PYTHON) design/sizing.py $(KEEP:%=--keep %)

# the bitcell's schematic follows its sizes, as the layout generator reads them
cells/sram8t/sram8t.spice: design/sizes.json cells/sram8t/schematic.py cells/sram8t/layout.py | $(PACKAGES)
	$(PYTHON) cells/sram8t/schematic.py

# the array's decks, typed out together; write_hand copies the bitcell's access from its schematic
$(RF8X8_DECKS) &: benches/rf8x8/decks.py cells/sram8t/sram8t.spice | $(PACKAGES)
	$(PYTHON) benches/rf8x8/decks.py

# the periphery reads the bitcell's generator for its pitch
build/gds/%.gds build/netlist/%.spice: cells/%/layout.py cells/sram8t/layout.py cells/periphery.py design/sizes.json \
		design/periphery.json $(wildcard agotile/*.py) agotile/model_windows.tsv | $(PACKAGES)
	$(PYTHON) cells/$*/layout.py

# the column and the macro draw their cells with the cells' own generators
build/gds/rf8x8_col.gds build/netlist/rf8x8_col.spice: $(wildcard cells/col_*/layout.py)
build/gds/rf8x8.gds build/netlist/rf8x8.spice: cells/rf8x8_col/layout.py cells/row_w0/layout.py $(wildcard cells/col_*/layout.py)

# matplotlib for the datasheet's plots, installed once per environment
$(DOCS): | $(PACKAGES)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[docs]"
	touch $@

# the datasheet of a recorded run: make datasheet RUN=sram8t-YYYY-MM-DD
datasheet: $(PACKAGES) $(DOCS)
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=sram8t-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN)

# the read waveforms at ss of a recorded rf8x8 run: make read-plot RUN=rf8x8-YYYY-MM-DD
read-plot: $(PACKAGES) $(DOCS)
	@test -n "$(RUN)" || { echo "name the run: make read-plot RUN=rf8x8-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) doc/read_plot.py $(RUN)

# the layout pictures that no run is tied to
pictures: $(DOCS) build/gds/rf8x8.gds
	$(PYTHON) doc/layout_picture.py

# the bitcell benches and the array's write bench at the crossings, outside CI: make crossings RUN=crossings-YYYY-MM-DD
crossings: gds
	@test -n "$(RUN)" || { echo "name the run: make crossings RUN=crossings-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) design/crossings.py $(RUN)

# rf8x8's read at ss and write at ss and fs with the macro extracted with C, as CI runs them, and
# with RC, outside CI: make rc-margin RUN=rc-margin-YYYY-MM-DD
rc-margin: gds
	@test -n "$(RUN)" || { echo "name the run: make rc-margin RUN=rc-margin-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) design/rc_margin.py $(RUN)

# the bitcell's figures at tt, on the extracted cell
# --corner tt replaces each row's own corners, so rows written for ss (wmargin_cold, read_current_ss) are judged at tt here
figures: gds
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/sram8t.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test: pytest signoff

# the layout picture's test draws with matplotlib
pytest: gds $(DOCS)
	$(PYTHON) -m pytest -q

# generation times of rf8x8 and of sram8t tilings, printed and never judged
bench: $(PACKAGES) build/gds/sram8t.gds
	$(PYTHON) tools/generation_bench.py

# Each configuration's wall time and core-minutes (user plus system time of all its processes), and at
# the end one verdict line per configuration.
signoff: gds
	SIGNOFF=$(SIGNOFF) bash tools/signoff_all.sh $(CONFIGS)

# keep the figures of the last sign-off run of a configuration for the documents, with a digest of
# its sizes, schematics and GDS: make record RUN=sram8t-YYYY-MM-DD (CONFIG=sram8t by default)
CONFIG ?= sram8t
record: $(PACKAGES)
	@test -n "$(RUN)" || { echo "name the run: make record RUN=$(CONFIG)-YYYY-MM-DD" >&2; exit 1; }
	@$(MAKE) -s -q $(CELLS:%=build/gds/%.gds) cells/sram8t/sram8t.spice || { \
		echo "record: error: the build is older than its sources: run make gds and signoff again" >&2; exit 1; }
	$(PYTHON) doc/record.py $(CONFIG) $(RUN)

clean:
	rm -rf build
