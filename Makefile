# agotile build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := sram8t
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONPATH := $(CURDIR)

.PHONY: all gds netlists test pytest signoff clean

all: gds

gds: $(CELLS:%=build/gds/%.gds)

netlists: gds

build/gds/%.gds build/netlist/%.spice: cells/%/layout.py design/sizes.json $(wildcard agotile/*.py)
	$(PYTHON) cells/$*/layout.py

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

clean:
	rm -rf build
