# ------------------------------------------------------------------------------
# Makefile    patchwell-sram build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram.toml


.PHONY: all models seq array stimulus generated tables test check signoff macro clean

all: models seq array stimulus

# ------------------------------------------------------------------------------
# Well junction cards
# ------------------------------------------------------------------------------

models: build/models/junctions.spice

build/models/junctions.spice: cells/junction_models.py
	$(PYTHON) cells/junction_models.py --out $@

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

seq: build/seq.vvp

build/seq.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Typed-out netlists and stimuli
# ------------------------------------------------------------------------------
# The committed copies under cells/ and benches/ are what the benches read.
# Sign-off rebuilds them into build/gen and compares.

array: build/gen/array16x16.sp

build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wells.sp: cells/gen_array.py cells/cell10t.sp cells/cell10t_wells.sp
	$(PYTHON) cells/gen_array.py --out build/gen

stimulus: build/gen/stim_macro.inc build/gen/stim_power.inc build/gen/stim_column.inc

build/gen/stim_%.inc: benches/stimulus.py benches/accesses.py
	@mkdir -p build/gen
	$(PYTHON) benches/accesses.py $* | $(PYTHON) benches/stimulus.py --out $@

generated: array stimulus
	cp build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wells.sp cells/
	cp build/gen/stim_macro.inc build/gen/stim_power.inc build/gen/stim_column.inc benches/

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m sizing.devices
	$(PYTHON) -m sizing.mismatch
	$(PYTHON) -m sizing.delay

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: all test signoff

macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/macro

clean:
	rm -rf build
