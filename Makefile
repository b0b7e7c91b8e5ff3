# ------------------------------------------------------------------------------
# Makefile    patchwell-sram build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram.toml


.PHONY: all models seq array stimulus limited sizing generated tables test check signoff macro clean

all: models seq array stimulus limited sizing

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

build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wire.sp build/gen/tile4x4_wells.sp &: cells/gen_array.py cells/cell10t.sp cells/cell10t_wells.sp
	$(PYTHON) cells/gen_array.py --out build/gen

STIMULI := macro power traffic hold column tile

stimulus: $(STIMULI:%=build/gen/stim_%.inc)

build/gen/stim_%.inc: benches/stimulus.py
	@mkdir -p build/gen
	$(PYTHON) benches/stimulus.py $* --out build/gen

generated: array stimulus limited
	cp build/gen/array16x16.sp build/gen/tile4x4.sp build/gen/tile4x4_wire.sp build/gen/tile4x4_wells.sp cells/
	cp build/gen/stim_* benches/
	cp build/gen/body_limited.sp benches/

# Cells with their forward body bias limited, for the limited bench

limited: build/gen/body_limited.sp

build/gen/body_limited.sp: benches/body_limited.py cells/cell10t.sp cells/write_driver.sp cells/sense_amp.sp
	@mkdir -p build/gen
	$(PYTHON) benches/body_limited.py --out build/gen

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

# ------------------------------------------------------------------------------
# Standard cells
# ------------------------------------------------------------------------------
# The sequencer's output buffers in the benches are the kit's cells at
# transistor level, typed out with their junction areas beside the junction
# cards.

models: build/models/standard_cells.spice

build/models/standard_cells.spice: benches/standard_cells.py
	$(PYTHON) benches/standard_cells.py --out $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The 4 x 4 tile is drawn by a gdstk script; sign-off reads the GDS from
# build/gds. The PNG needs the klayout module, which the kit's Python has.

PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)

.PHONY: layout layout-png

all: layout

layout: build/gds/tile4x4.gds

build/gds/tile4x4.gds: layout/tile4x4.py
	$(PYTHON) layout/tile4x4.py --out $@

layout-png: doc/tile4x4.png

doc/tile4x4.png: build/gds/tile4x4.gds layout/plot_tile.py
	$(PYTHON_EXE) layout/plot_tile.py --gds $< --out $@

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# Runs too long for CI. Each writes a plain-text record under doc/records that
# names the run, the commit and any local change to the netlists, benches and
# sequencer, and keeps the figures even where a run fails. RECORD_JOBS bounds
# the ngspice processes that one target runs side by side.

RECORDS     := doc/records
RECORD_JOBS ?= 2
RECORD_TREE  = echo "commit     $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
               echo "changes    $$(git status --porcelain -- cells benches rtl signoff 2>/dev/null | awk '{print $$2}' | tr '\n' ' ')"; \
               echo "made       $$(date -u '+%Y-%m-%d %H:%M UTC')"

.PHONY: records forward power-record hold-record

stimulus: build/gen/stim_forward.inc

records: forward power-record hold-record

forward: models seq
	@mkdir -p $(RECORDS) build/records
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) forward --corner ff --out build/records/forward > build/records/forward.log 2>&1; \
	status=$$?; seconds=$$(( $$(date +%s) - start )); \
	{ echo "forward    well and bipolar currents of a write and a read, ff, 70 C, 0.65 V"; \
	  echo "run        $(SIGNOFF) sim $(CONFIG) forward --corner ff (exit $$status, $$seconds s)"; \
	  $(RECORD_TREE); echo; \
	  grep -h -E '^[a-z_]+ *= ' build/records/forward/spec/forward/ff/run.log || echo "no figures"; \
	  grep -h -E '^bit_errors' build/records/forward/spec/forward/ff/post.log || echo "no read-back"; \
	  } > $(RECORDS)/forward.txt
	cat $(RECORDS)/forward.txt

power-record: models seq
	@mkdir -p $(RECORDS) build/records
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) power --corner tt,ss,ff,sf,fs -j $(RECORD_JOBS) --out build/records/power > build/records/power.log 2>&1; \
	status=$$?; seconds=$$(( $$(date +%s) - start )); \
	{ echo "power      alternating writes and reads at 5 MHz, every corner"; \
	  echo "run        $(SIGNOFF) sim $(CONFIG) power --corner tt,ss,ff,sf,fs (exit $$status, $$seconds s)"; \
	  $(RECORD_TREE); \
	  for corner in tt ss ff sf fs; do \
	    echo; echo "corner     $$corner"; \
	    grep -h -E '^(power_[a-z_]*uw|bit_errors) *= ' build/records/power/spec/power/$$corner/run.log \
	      build/records/power/spec/power/$$corner/post.log 2>/dev/null || echo "no figures"; \
	  done; } > $(RECORDS)/power.txt
	cat $(RECORDS)/power.txt

hold-record: models seq
	@mkdir -p $(RECORDS) build/records
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) hold --corner ff --at temp=0,10,20,27,40,55,70 -j $(RECORD_JOBS) --out build/records/hold > build/records/hold.log 2>&1; \
	status=$$?; seconds=$$(( $$(date +%s) - start )); \
	{ echo "hold       macro idle, clock stopped, ff, 0.65 V, 0 to 70 C"; \
	  echo "run        $(SIGNOFF) sim $(CONFIG) hold --corner ff --at temp=0,10,20,27,40,55,70 (exit $$status, $$seconds s)"; \
	  $(RECORD_TREE); \
	  for folder in build/records/hold/spec/hold/*; do \
	    echo; echo "run        $$(basename $$folder)"; \
	    grep -h -E '^(hold_[a-z_]*ua|hold_cells_lost) *= ' $$folder/run.log || echo "no figures"; \
	  done; } > $(RECORDS)/hold.txt
	cat $(RECORDS)/hold.txt

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Each plot names its run folder under build/plots, or its record, in its
# footer. The hold and power plots read the records of the targets above.

PLOT_RUNS := build/plots

.PHONY: plots

plots: models seq layout
	$(SIGNOFF) sim $(CONFIG) snm --corner fs --samples 0 --out $(PLOT_RUNS)/snm
	$(SIGNOFF) sim $(CONFIG) sa --corner tt --samples 40 -j $(RECORD_JOBS) --out $(PLOT_RUNS)/sa
	$(SIGNOFF) sim $(CONFIG) column --corner ss -j $(RECORD_JOBS) --out $(PLOT_RUNS)/column
	$(PYTHON) doc/plots.py butterfly --run $(PLOT_RUNS)/snm --out doc/plot_butterfly.png
	$(PYTHON) doc/plots.py offset --run $(PLOT_RUNS)/sa --out doc/plot_offset.png
	$(PYTHON) doc/plots.py read --run $(PLOT_RUNS)/column/spec/column/ss --out doc/plot_read_ss.png
	$(PYTHON) doc/plots.py write --run $(PLOT_RUNS)/column/spec/column/ss --out doc/plot_write_ss.png
	$(PYTHON) doc/plots.py hold --run $(RECORDS)/hold.txt --out doc/plot_hold_temperature.png
	$(PYTHON) doc/plots.py power --run $(RECORDS)/power.txt --out doc/plot_power.png
