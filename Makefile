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

# whole transistor loop to a held lock, outside CI
.PHONY: loop-full

loop-full: all
	signoff sim $(CONFIG) loop_full --corner $(CORNER) --out $(BUILD)/loop_full

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

# the logic through the stock OpenROAD flow, and doc/layout_logic.png generated from its GDS
.PHONY: flow flow-png

flow:
	signoff sim $(CONFIG) flow --corner tt --out $(BUILD)/flow

flow-png:
	$(PYTHON) flow/run.py --png doc/layout_logic.png

# C bring-up code: its register header, its library and its bench
.PHONY: regs firmware bringup

regs:
	$(PYTHON) firmware/gen_regs.py

firmware:
	$(PYTHON) -m model.firmware $(BUILD)/firmware

bringup:
	signoff sim $(CONFIG) bringup --corner tt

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

# every block bench, bands and the matrix spacing at each crossing corner of benches/crossings_corners.toml
CROSSINGS := ss_cold ff_hot ss_bcs ff_wcs
CROSSING_BENCHES := rx dcell interp dac pd div8 obuf hcheck
CROSSINGS_OUT ?= $(BUILD)/crossings
crossing_temp_ss_cold := -40
crossing_temp_ff_hot := 125
crossing_temp_ss_bcs := 125
crossing_temp_ff_wcs := -40

.PHONY: crossings $(addprefix crossings-,$(CROSSINGS))

crossings: $(addprefix crossings-,$(CROSSINGS))

# bands carries rows at both temperature ends, so its run is held to the corner's own temperature
# to avoid two more points of 6 to 10 core-minutes each
define crossing_rules
.PHONY: $(addprefix crossing-$(1)-,$(CROSSING_BENCHES) bands spacing)
crossings-$(1): $(addprefix crossing-$(1)-,$(CROSSING_BENCHES) bands spacing)
$(addprefix crossing-$(1)-,$(CROSSING_BENCHES)): crossing-$(1)-%: all
	signoff sim -j 1 benches/crossings.toml $$* --corner $(1) --out $(CROSSINGS_OUT)/$(1)/$$*
crossing-$(1)-bands: all
	signoff sim -j 1 benches/crossings.toml bands --corner $(1) --at temp=$(crossing_temp_$(1)) --out $(CROSSINGS_OUT)/$(1)/bands
crossing-$(1)-spacing: layout-build
	signoff sim -j 1 benches/crossings_matrix.toml spacing --corner $(1) --out $(CROSSINGS_OUT)/$(1)/spacing
endef
$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_rules,$(crossing))))

# model bench runs at every corner, which the jitter and tuning plots read
MODEL_RUNS ?= $(BUILD)/model_runs
MODEL_CORNERS := tt ss ff
JITTER_CORNERS ?= tt ss ff

.PHONY: model-runs tuning-schematic plot-jitter

model-runs: all
	status=0; for corner in $(MODEL_CORNERS); do signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/model_$$corner || status=1; done; exit $$status

# doc/tuning_curves.png from the spans that the model bench fits on the extracted matrix
tuning:
	$(PYTHON) doc/tuning.py --model-runs $(addprefix $(MODEL_RUNS)/model_,$(MODEL_CORNERS))

# the schematic tuning bench at every corner, with the code step check at every lock point
tuning-schematic:
	$(PYTHON) doc/tuning.py --png $(BUILD)/tuning/tuning_schematic.png

plot-jitter:
	$(PYTHON) doc/jitter.py $(addprefix $(MODEL_RUNS)/model_,$(JITTER_CORNERS))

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

plots: plot-lock

# doc/lock_transient.png is drawn here from the run folder of make loop-full
.PHONY: plot-lock

plot-lock:
	$(PYTHON) doc/plots.py $(BUILD)/loop_full/spec/loop_full/$(CORNER) $(CORNER)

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
