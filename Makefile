# ------------------------------------------------------------------------------
# Makefile    patchwell-sram build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram.toml


.PHONY: all models seq array stimulus sizing generated tables test check signoff macro clean

all: models seq array stimulus sizing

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
# These targets type them out again into build/gen, and sign-off compares the
# two. `make generated` renews the committed copies.

array: build/gen/array16x16.sp

build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wells.sp &: cells/gen_array.py cells/cell10t.sp cells/cell10t_wells.sp
	$(PYTHON) cells/gen_array.py --out build/gen

STIMULI := macro power hold column

stimulus: $(STIMULI:%=build/gen/stim_%.inc)

build/gen/stim_%.inc: benches/stimulus.py
	@mkdir -p build/gen
	$(PYTHON) benches/stimulus.py $* --out build/gen

generated: array stimulus
	cp build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wells.sp cells/
	cp build/gen/stim_* benches/

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
# About five minutes of ngspice sweeps. `make tables` renews the committed
# copies under sizing/tables.

TABLES := gmid devices mismatch delay

sizing: build/tables/delay.csv

build/tables/delay.csv: sizing/*.py
	$(PYTHON) -m sizing.devices --out build/tables --work build/sizing/devices
	$(PYTHON) -m sizing.mismatch --out build/tables --work build/sizing/mismatch
	$(PYTHON) -m sizing.delay --out build/tables --work build/sizing/delay

tables: sizing
	cp $(TABLES:%=build/tables/%.csv) sizing/tables/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

check: all test signoff

macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/macro
	cat build/macro/spec/macro/tt/post.log

clean:
	rm -rf build
