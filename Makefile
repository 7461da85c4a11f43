CORNER ?= tt
BENCH ?= dcell
CONFIG := signoff/tidal_taps.toml
PYTHON ?= python3
BUILD := build

BLOCK_BENCHES := rx dcell interp taps dac pd div8 obuf hcheck bands

.PHONY: all setup rtl cosim loop model logic bench $(BLOCK_BENCHES) test test-own signoff plots clean

all: rtl cosim layout-build merge

setup:
	bash scripts/setup.sh

$(BUILD):
	mkdir -p $(BUILD)

rtl: | $(BUILD)
	yosys -p "read_slang --top tidal_logic rtl/*.sv; synth -top tidal_logic; check -assert; stat" > $(BUILD)/rtl_synth.log 2>&1 || (cat $(BUILD)/rtl_synth.log; exit 1)
	sed -n '/Printing statistics/,$$p' $(BUILD)/rtl_synth.log > $(BUILD)/rtl_cells.log
	grep -q " cells" $(BUILD)/rtl_cells.log
	! grep -q -i "latch\|\$$mem" $(BUILD)/rtl_cells.log
	verilator --lint-only -Wall --top-module tidal_logic rtl/*.sv

cosim:
	bash cosim/build.sh $(BUILD)/cosim

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

.PHONY: phases phases-samples ripple

phases ripple: all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

phases-samples: all
	signoff sim $(CONFIG) phases --corner ss --samples 16

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BLOCK_BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

.PHONY: bands-crossings bands-ss-cold bands-ff-hot tuning

# bands at the crossings of the specification's ranges: slow and cold, fast and hot, both at low supply
bands-crossings: bands-ss-cold bands-ff-hot

bands-ss-cold: all
	signoff sim $(CONFIG) bands --corner ss --at temp=-40 --at vdd=1.14 --out $(BUILD)/bands_ss_cold

bands-ff-hot: all
	signoff sim $(CONFIG) bands --corner ff --at temp=125 --at vdd=1.14 --out $(BUILD)/bands_ff_hot

tuning:
	$(PYTHON) doc/tuning.py

# drawn matrix unit and its extracted-to-schematic delay ratio
.PHONY: layout layout-gds layout-build cell-ratio layout-png layout-caps

UNIT_CONFIG := layout/unit.toml
MATRIX_CONFIG := signoff/matrix.toml
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# LVS reads the dcell schematic without its wire estimates, which the drawn cell replaces
layout-gds: | $(BUILD)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/matrix.py
	sed '/^[cC]/d' spice/dcell.sp > $(BUILD)/layout/dcell.sp

layout-build: layout-gds
	$(PYTHON) layout/check.py $(BUILD)/layout

layout: layout-build
	signoff run $(UNIT_CONFIG) --only drc,lvs
	signoff run $(MATRIX_CONFIG) --only drc,lvs

# wire capacitance of every tap and mid net of the extracted matrix
layout-caps: layout
	signoff extract $(MATRIX_CONFIG) matrix
	$(PYTHON) layout/check.py caps $(BUILD)/extracted/matrix.spice

# doc/layout_matrix.png is generated here from the drawn matrix
layout-png: layout
	LAYOUT_GDS=$(BUILD)/layout/matrix.gds LAYOUT_PNG=doc/layout_matrix.png KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py

cell-ratio: layout
	signoff sim $(UNIT_CONFIG) cell_ratio --corner $(CORNER)

test-own:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them fails
signoff:
	status=0; for config in $(MATRIX_CONFIG) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

test: all test-own signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

plots:
	$(PYTHON) doc/plots.py

# Magic's netlists of the drawn cells, each transistor's fingers merged into one device
# The models configuration names the merged netlists, so Magic's come from the cells' own configurations.
.PHONY: merge

merge: layout-build
	mkdir -p $(BUILD)/merged
	signoff extract $(UNIT_CONFIG) unit
	$(PYTHON) layout/merge.py $(BUILD)/extracted/unit.spice $(BUILD)/merged/unit.spice
	signoff extract $(MATRIX_CONFIG) matrix
	$(PYTHON) layout/merge.py $(BUILD)/extracted/matrix.spice $(BUILD)/merged/matrix.spice

# phase spacing of the drawn matrix alone
.PHONY: spacing

spacing: layout-build
	signoff sim signoff/matrix.toml spacing --corner $(CORNER)
