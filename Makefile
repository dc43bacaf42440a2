# LACUS build and verification

CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all loop calibrate vco core vco-fit model logic layout extract layout-plot datasheet plots tables test pytest signoff clean

all: tables extract

tables:
	$(PYTHON) -m lacus.gmid

loop:
	$(PYTHON) benches/loop.py whole --corner $(CORNER)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

core:
	$(PYTHON) benches/core.py --corner $(CORNER)

# band and gain counts on the transistor top level through lacus_ctrl, at tt (about 3 CPU hours)
calibrate:
	$(PYTHON) benches/calibrate.py

model: logic
	$(PYTHON) benches/model.py --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py

plots:
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_lock.py

# drawn oscillator core, its extracted netlist and its plot
layout:
	$(PYTHON) layout/vco_core.py

extract: layout
	signoff extract -D merged="" signoff/vco_core.toml
	$(PYTHON) layout/merge.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# oscillator equations refitted to ngspice at tt
vco-fit:
	$(PYTHON) benches/fit.py --corner tt

datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
