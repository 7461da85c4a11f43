CORNER ?= tt
BENCH ?= dcell
CONFIG := signoff/tidal_taps.toml
PYTHON ?= python3
BUILD := build

BLOCK_BENCHES := rx dcell interp taps dac pd div8 obuf hcheck bands

.PHONY: all setup rtl cosim loop bench $(BLOCK_BENCHES) test test-own signoff plots clean

all: rtl cosim

setup:
	bash scripts/setup.sh

$(BUILD):
	mkdir -p $(BUILD)

rtl: | $(BUILD)
	yosys -q -p "read_slang rtl/*.sv; synth -top tidal_cosim; stat" > $(BUILD)/rtl_synth.log 2>&1 || (cat $(BUILD)/rtl_synth.log; exit 1)

cosim:
	bash cosim/build.sh $(BUILD)/cosim

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test-own:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: all test-own signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

plots:
	$(PYTHON) doc/plots.py
