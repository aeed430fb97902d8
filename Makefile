# agotile build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := sram8t col_pre col_keeper col_sense col_wdrv row_w0
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := butterfly write_trip drv leakage read_current

export PYTHONPATH := $(CURDIR)

.PHONY: all gds netlists figures test pytest signoff record datasheet crossings clean

all: figures

# Python packages, installed once per checkout
build/python.stamp: pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@mkdir -p build && touch $@

gds: build/python.stamp $(CELLS:%=build/gds/%.gds)

netlists: gds

design/sizes.json: design/sizing.py design/model_scan.py signoff/sram8t.limits.toml
	$(PYTHON) design/sizing.py

# the periphery reads the bitcell's generator for its pitch
build/gds/%.gds build/netlist/%.spice: cells/%/layout.py cells/sram8t/layout.py cells/periphery.py design/sizes.json \
		design/periphery.json $(wildcard agotile/*.py) agotile/model_windows.tsv
	$(PYTHON) cells/$*/layout.py

# matplotlib for the datasheet's plots, installed once per checkout
build/docs.stamp: pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[docs]"
	@mkdir -p build && touch $@

# the datasheet of a recorded run: make datasheet RUN=sram8t-YYYY-MM-DD
datasheet: build/python.stamp build/docs.stamp
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=sram8t-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN)

# the bitcell benches at ss -40 degC and ff 125 degC 1.62 V, outside CI: make crossings RUN=crossings-YYYY-MM-DD
crossings: gds
	@test -n "$(RUN)" || { echo "name the run: make crossings RUN=crossings-YYYY-MM-DD" >&2; exit 1; }
	$(PYTHON) design/crossings.py $(RUN)

# the bitcell's figures at tt, on the extracted cell
figures: gds
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/sram8t.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test: pytest signoff

pytest: gds
	$(PYTHON) -m pytest -q

# Each configuration's wall time and core-minutes (user plus system time of all its processes).
signoff: gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		bash -c 'TIMEFORMAT="%R %U %S"; { time $(SIGNOFF) run '"$$config"' >&3 2>&3; } 2>build/signoff-time 3>&1'; \
		status=$$?; \
		read wall user sys < build/signoff-time; \
		awk -v c="$$config" -v w="$$wall" -v u="$$user" -v s="$$sys" \
			'BEGIN { printf "time %s: wall %.0f s, %.2f core-minutes\n", c, w, (u + s) / 60 }'; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# keep the figures of the last sign-off run of a configuration for the documents:
# make record RUN=sram8t-YYYY-MM-DD (CONFIG=sram8t by default)
CONFIG ?= sram8t
record:
	@test -n "$(RUN)" || { echo "name the run: make record RUN=$(CONFIG)-YYYY-MM-DD" >&2; exit 1; }
	@test -s build/signoff/$(CONFIG)/spec/values.csv || { echo "no sign-off run of $(CONFIG) to record" >&2; exit 1; }
	@mkdir -p doc/runs
	{ echo "# $(RUN): spec/values.csv of signoff run signoff/$(CONFIG).toml, copied by make record"; \
	  cat build/signoff/$(CONFIG)/spec/values.csv; } > doc/runs/$(RUN).csv

clean:
	rm -rf build
