# LACUS build and verification

CORNER ?= tt
PYTHON ?= python3
# KLayout's interpreter, which layout/plot.py renders with
export PYTHON_EXE ?= python3
# one thread for numpy, as in the sign-off's own runs
export OPENBLAS_NUM_THREADS ?= 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

# the drawn core's extraction with merged fingers, as signoff/lacus.toml names it
MERGED := build/merged/vco_core.spice
EXTRACTION_SOURCES := layout/vco_core.py layout/merge.py signoff/vco_core.toml

.PHONY: all help loop calibrate vco core spur jitter viwin viwin-mismatch vco-fit model logic flow layout extract layout-plot \
	datasheet plots tables \
	test pytest signoff clean

all: tables extract

# check the corner, the kit and the simulators before a bench goal builds or runs anything
CORNER_GOALS := loop vco core spur viwin model
SPICE_GOALS := $(CORNER_GOALS) jitter viwin-mismatch calibrate vco-fit tables all
LOGIC_GOALS := model logic calibrate
goals := $(or $(MAKECMDGOALS),all)
setup_arguments := $(if $(filter $(CORNER_GOALS),$(goals)),--corner $(CORNER)) \
	$(if $(filter $(SPICE_GOALS),$(goals)),--tool ngspice,--no-kit) \
	$(if $(filter $(LOGIC_GOALS),$(goals)),--tool iverilog)
ifneq ($(filter $(SPICE_GOALS) $(LOGIC_GOALS),$(goals)),)
setup_error := $(shell $(PYTHON) -m lacus.bench $(setup_arguments) 2>&1 >/dev/null)
ifneq ($(setup_error),)
$(error $(setup_error))
endif
endif

need_signoff = $(if $(shell command -v signoff),,$(error signoff is not on PATH, and $(1) needs it: install the sign-off command or add its folder to PATH))

define HELP_TEXT
LACUS targets. CORNER is tt, ss, ff, sf or fs, tt unless given. Times are CPU time at tt on one
core, from the make run named in each line on the working tree of 2026-12-24 on 22a7417, unless
the line names a CI run.

  make loop         whole transistor loop on the extracted core, model against it
                    23.5 CPU minutes, 23.9 wall minutes (make loop)
  make vco          oscillator bench: range, band overlap, gains and stress
                    3.5 CPU minutes (make vco)
  make core         drawn core's range in its end bands
                    0.2 CPU minutes (make core)
  make spur         reference spur: the extracted core's gains, then the pfd, pumps and filter in
                    lock without mismatch and with two mismatch samples
                    1.4 CPU minutes (python3 benches/spur.py --corner tt on the working tree of
                    2026-12-24 on fc8ac80)
  make jitter       integrated jitter estimate at ss from .noise and the impulse sensitivity
                    function, with the share of each source (JITTER_CORNER=C for another corner)
                    4.4 CPU minutes at ss (python3 benches/jitter.py --corner ss on the working
                    tree of 2026-12-24 on fc8ac80)
  make viwin        window monitor: trips, search level, preset settling from both exit taps and
                    the rest state, at CORNER
                    0.34 CPU minutes (python3 benches/viwin.py --corner tt on the working tree of
                    2026-12-24 on 01cdab1)
  make viwin-mismatch  the monitor's trips and search level over 20 mismatch samples at tt
                    7.7 CPU minutes, two runs at once (same command and tree)
  make model        logic bench, then the block parameters and the loop model's rows
                    about 3.5 CPU minutes (10.0 for the model bench at three corners in the CI run
                    of 85938ce), plus the logic bench
  make logic        lacus_ctrl in Icarus around the model, at the tt, ss and ff block parameters
                    0.3 CPU minutes (make logic)
  make flow         lacus_ctrl through the stock OpenROAD flow on sky130hd: routed setup and hold
                    slack at the slow and fast corners, routing violations
                    8.8 CPU minutes, 8.8 wall minutes on one thread (python3 flow/run.py on
                    the working tree of 2026-12-24 on fc8ac80 with the registered count decisions)
  make vco-fit      oscillator equations refitted to ngspice over pair width and coil, at tt
                    0.2 CPU minutes (make vco-fit)
  make calibrate    band and gain counts on the transistor top level through lacus_ctrl, at tt
                    about 3 CPU hours (176.8 CPU minutes over its three runs of revision 2da9135,
                    schematic core)
  make tables       gm/ID tables of the kit's nfet at tt, ss and ff
                    5 CPU seconds (make tables)
  make layout       draws the oscillator core (build/gds/vco_core.gds)
                    under 1 CPU second (make layout)
  make extract      draws the core, extracts it with signoff and merges its fingers
                    into $(MERGED), 2 CPU seconds (make extract)
  make layout-plot  draws doc/plots/vco_core_layout.png with KLayout ($$PYTHON_EXE needs klayout)
                    2 CPU seconds with the layout (make layout-plot)
  make plots        redraws every plot from the sign-off run's records and the drawn core
                    (SIGNOFF_RUN=DIR for another run's build/signoff/lacus), not timed
  make pytest       the tests in tests/
                    35 CPU seconds (make pytest)
  make signoff      signoff run on each configuration in signoff/
                    228.6 CPU minutes, 51 wall minutes on eight cores (sign-off run of 22e2888)
  make test         pytest, then signoff
                    the sum of make pytest and make signoff
  make all          gm/ID tables and the extraction, as CI builds before make test
                    7 CPU seconds (make tables and make extract)
  make datasheet    doc/datasheet.md from the sign-off run's table, figures and pending list
                    (SIGNOFF_RUN=DIR for another run's build/signoff/lacus), under 1 CPU second
                    (python3 -m lacus.datasheet on the working tree of 2026-12-24 on fc8ac80)
  make clean        removes build/
  make help         this list

make loop, vco, core, spur, jitter, model and calibrate extract the core first when its extraction is
missing or older than the layout scripts.
endef

help:
	$(info $(HELP_TEXT))
	@:

tables:
	$(PYTHON) -m lacus.gmid

# bench runs at one corner, on the drawn core's extraction
loop: $(MERGED)
	$(PYTHON) benches/loop.py whole --corner $(CORNER)

vco: $(MERGED)
	$(PYTHON) benches/vco.py --corner $(CORNER)

core: $(MERGED)
	$(PYTHON) benches/core.py --corner $(CORNER)

spur: $(MERGED)
	$(PYTHON) benches/spur.py --corner $(CORNER)

# integrated jitter estimate, at the slow corner unless JITTER_CORNER is given
JITTER_CORNER ?= ss

jitter: $(MERGED)
	$(PYTHON) benches/jitter.py --corner $(JITTER_CORNER)

viwin:
	$(PYTHON) benches/viwin.py --corner $(CORNER)

# the monitor's trips and search level over 20 mismatch samples at tt, two runs at once
viwin-mismatch:
	$(PYTHON) benches/viwin.py --corner tt --mismatch 20 --jobs 2

model: $(MERGED) logic
	$(PYTHON) benches/model.py --corner $(CORNER)

# band and gain counts on the transistor top level through lacus_ctrl, at tt (about 3 CPU hours)
calibrate: $(MERGED)
	$(PYTHON) benches/calibrate.py

logic:
	$(PYTHON) benches/logic.py

# lacus_ctrl through the stock OpenROAD flow on sky130hd, one thread
flow:
	$(PYTHON) flow/run.py

# sign-off folder whose bench records make plots reads
SIGNOFF_RUN ?= build/signoff/lacus

plots: layout
	$(PYTHON) benches/plot_tuning.py --signoff $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_lock.py --signoff $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_lock.py --bench loop --signoff $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_model.py --signoff $(SIGNOFF_RUN)
	$(PYTHON) benches/plot_noise.py --signoff $(SIGNOFF_RUN)
	$(PYTHON) layout/plot.py

# drawn oscillator core, its extracted netlist and its plot
layout:
	$(PYTHON) layout/vco_core.py

define EXTRACTION
$(call need_signoff,the drawn core's extraction)
$(PYTHON) layout/vco_core.py
signoff extract -D merged="" signoff/vco_core.toml
$(PYTHON) layout/merge.py
endef

extract:
	$(EXTRACTION)

$(MERGED): $(EXTRACTION_SOURCES)
	$(EXTRACTION)

layout-plot: layout
	$(PYTHON) layout/plot.py

# oscillator equations refitted to ngspice at tt
vco-fit:
	$(PYTHON) benches/fit.py --corner tt

# datasheet from the sign-off run's spec table and figures
datasheet:
	$(PYTHON) -m lacus.datasheet --signoff $(SIGNOFF_RUN) --out doc/datasheet.md

pytest:
	$(PYTHON) -m pytest -q tests

# Four benches at a time keep each bench's own ngspice runs on a core of their own on eight cores, so
# that a bench's CPU time is not inflated by sharing
SIGNOFF_CORES ?= 4

signoff: extract
	$(call need_signoff,make signoff)
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(SIGNOFF_CORES) $$config"; \
		signoff run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
