# SNICA build and simulation

CORNER ?= typ
SEED ?= 1
PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG = signoff/snica.toml
SIM = signoff sim $(CONFIG)

LEAVES := $(basename $(notdir $(wildcard cells/xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all deps netlist rtl sim cal psrr noise loops startup comparator test signoff crossings psrr-seeds channel-seeds clean layout drc lvs pex picture flow datasheet model-check linearity logic logic-cases cal-noise

all: deps netlist rtl

# install the Python packages once
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# netlist leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: cells/xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells/xschem' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# core holds the modulator and first stage
build/xschem/core.spice: cells/xschem/modulator.sch cells/xschem/first_stage.sch $(wildcard cells/xschem/*.sym)

# draw the core in Magic, then mark rppd with EXTBlock, which Magic leaves out
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

drc: layout
	signoff run signoff/core.toml --only drc

lvs: layout netlist
	signoff run signoff/core.toml --only lvs

pex: layout netlist
	signoff extract signoff/core.toml core

# picture of the drawn core
picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# benches holding core simulate its extraction
sim cal psrr noise loops startup comparator signoff crossings psrr-seeds channel-seeds model-check linearity: layout

# regenerate the leaf schematics
.PHONY: schematics
schematics:
	for script in $(filter-out %/sheet.py %/miller.py,$(wildcard scripts/schematics/*.py)); do $(PYTHON) $$script || exit 1; done

# compile the calibration logic for d_cosim
rtl: build/rtl/snica_cal.vvp

build/rtl/snica_cal.vvp: rtl/snica_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole channel: calibration, then a 300 uV step
sim: all
	$(SIM) channel --corner $(CORNER) --samples 0

# calibration with the plain run and two fixed-seed mismatch samples, then a table of their codes and offsets
cal: all
	$(SIM) channel -j 3 --corner $(CORNER) --samples 2 --seed $(SEED) --out build/cal; \
	status=$$?; $(PYTHON) -m snica.seed_record build/cal build/cal/runs.md || status=1; \
	exit $$status

# supply rejection at the three ripple frequencies
psrr: all
	$(SIM) psrr --corner $(CORNER)

# input noise at 200 kHz, typical and slow
noise: all
	$(SIM) noise --corner typ,slow

loops startup: all
	$(SIM) $@ --corner $(CORNER)

comparator: all
	$(SIM) comparator --corner $(CORNER) --samples 20

# calibration logic through OpenROAD, slow and fast corners
flow:
	bash flow/run.sh build/flow

# datasheet and plots from the last sign-off run, which must exist
datasheet: deps
	MPLBACKEND=Agg $(PYTHON) -m snica.datasheet build/signoff/snica

# model against the transistor channel at one corner
model-check: all
	$(SIM) model --corner $(CORNER)

# long sweep of the model at every corner, recorded in doc/linearity.md
linearity: all
	$(PYTHON) -m snica.linearity --jobs $(JOBS)

test: deps
	$(PYTHON) -m pytest -v tests

# calibration logic around the model: cases, flipped decisions, reset and a short noisy run
logic: deps
	$(PYTHON) -m snica.logic_bench --work build/logic

# rewrite the logic bench's case lists
logic-cases: deps
	$(PYTHON) -m snica.logic_cases

# calibration with seeded noise on the model at every corner, outside CI
# The model bench writes each corner's parameters first, unless MODEL_RUNS already holds them.
CAL_NOISE_PARTS ?= 1000
MODEL_RUNS ?= build/model

cal-noise: all layout
	@for corner in typ slow fast; do \
		test -f $(MODEL_RUNS)/spec/model/$$corner/model.params || { \
			$(SIM) model -j $(JOBS) --corner typ,slow,fast --out $(MODEL_RUNS) || exit 1; break; }; \
	done
	$(PYTHON) -m snica.cal_noise --runs $(MODEL_RUNS) --parts $(CAL_NOISE_PARTS) --work build/cal_noise

signoff: all
	signoff run $(CONFIG)

# block benches and the channel at the crossings of the corners, outside CI
CROSSINGS = slow,fast_hot_low,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES = bias loops startup comparator noise trim
JOBS ?= 2

crossings: all
	status=0; \
	for bench in $(CROSSING_BENCHES) channel; do \
		samples=0; test $$bench = comparator && samples=20; \
		signoff sim crossings/crossings.toml $$bench -j $(JOBS) --corner $(CROSSINGS) --samples $$samples \
			--out build/crossings/$$bench || status=1; \
	done; \
	cat build/crossings/*/spec/table.md; exit $$status

# supply rejection with mismatch at more fixed seeds, outside CI
PSRR_SEEDS ?= 7 11 12 13 14 15
RIPPLES = 10e3 190e3 1.1e6

psrr-seeds: all
	status=0; \
	for seed in $(PSRR_SEEDS); do for ripple in $(RIPPLES); do \
		$(SIM) psrr -j $(JOBS) --corner typ,slow,fast --samples 2 --seed $$seed --at fripple=$$ripple \
			--out build/psrr_seeds/$$seed-$$ripple || status=1; \
	done; done; \
	cat build/psrr_seeds/*/spec/table.md; exit $$status

# channel runs on mismatch seeds that CI does not use, outside CI
CHANNEL_SEED ?= 21
CHANNEL_SAMPLES ?= 12

channel-seeds: all
	$(SIM) channel -j $(JOBS) --corner typ,slow,fast --samples $(CHANNEL_SAMPLES) --seed $(CHANNEL_SEED) \
		--out build/channel_seeds/$(CHANNEL_SEED); \
	status=$$?; $(PYTHON) -m snica.seed_record build/channel_seeds/$(CHANNEL_SEED) build/channel_seeds/$(CHANNEL_SEED)/runs.md || status=1; \
	exit $$status

clean:
	rm -rf build
