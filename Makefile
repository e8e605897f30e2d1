PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff times pending demo crosscorners layout gmid-tables spectrum

RTL := rtl/badc_seq.sv rtl/badc_correct.sv rtl/badc_logic.sv

all: build/gmid/nfet_01v8.csv build/badc_logic.vvp layout

# the logic as d_cosim runs it inside the transistor converter
build/badc_logic.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# the drawn OTA and MDAC core, always redrawn so that a patched script is never missed
layout:
	$(PYTHON) layout/mdac_core.py

# gm/ID tables of both devices, which signoff compares with the committed copy
build/gmid/nfet_01v8.csv: gmid/gmid.sp gmid/generate.py
	$(PYTHON) gmid/generate.py build/gmid

gmid-tables:
	$(PYTHON) gmid/generate.py gmid/tables

test: all pytest signoff times pending

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole. The last line of each run is its verdict.
# One simulation a core, at most four. On one 8-core machine four converter decks side by side
# took 46 s each and eight took 105 s each, so eight finish fewer runs an hour than four.
JOBS ?= $(shell cores=$$(nproc); [ $$cores -gt 4 ] && cores=4; echo $$cores)
signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# each simulation's run time in the sign-off runs just made, and their sum
times:
	@for config in $(SIGNOFF_CONFIGS); do echo "Run times, $$config:"; $(PYTHON) tools/run_times.py build/signoff/$$(basename $$config .toml) || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# the ten DC inputs through the transistor converter at the typical corner, in parallel
demo: all
	signoff sim signoff/badc_cyclic10.toml conv --corner tt | grep -E '^conv tt' | sed -E 's/.*vin=([-0-9.]+):.*code=([0-9]+), ideal_code=([0-9]+).*/vin = \1 V  code = \2  ideal = \3/'

# each block's shortest bench where the ranges cross, outside CI (results in doc/crosscorners.rst)
crosscorners: all
	signoff run crosscorners/badc_cyclic10_cross.toml

# A 64-point coherent sine through the transistor converter at tt and at SPECTRUM_CORNER, the
# model's worst corner, outside CI. Codes and logs go to build/spectrum/. SPECTRUM_SAMPLES=8
# SPECTRUM_RUNS=2 gives a short run.
SPECTRUM_CORNER ?= ff_hot
spectrum: all
	signoff sim spectrum/badc_cyclic10_spectrum.toml spectrum --corner tt --out build/spectrum/tt
	signoff sim spectrum/badc_cyclic10_spectrum.toml spectrum --corner $(SPECTRUM_CORNER) --out build/spectrum/$(SPECTRUM_CORNER)
