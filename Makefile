PYTHON ?= python3
CONFIG := signoff/dacnotch.toml
FLASH_CONFIG := signoff/flash.toml
CROSSED := benches/crossed.toml
LATCHED := benches/latched.toml
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_lowrc,ff_highrc,ff_lowrc
CORES := $(shell nproc)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
# records name no folder of the machine they ran on
RECORD := sed -e 's|$(CURDIR)/||g'

RTL := rtl/resonator.sv rtl/overload_monitor.sv rtl/dacnotch_logic.sv
COSIM := build/rtl/resonator_cosim.vvp
LAYOUT := build/gds/flash.gds

.PHONY: all setup rtl cells layout plot test unit signoff typical pending path dac kfactor crossed offset-latched lowrc tone-ss-cold clean

all: rtl cells layout

rtl: $(COSIM)

$(COSIM): $(RTL) sim/resonator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) sim/resonator_cosim.sv

# the committed netlist must equal a fresh one
cells: cells/cdac.py cells/cdac.spice
	mkdir -p build/cells
	$(PYTHON) cells/cdac.py build/cells/cdac.spice
	cmp build/cells/cdac.spice cells/cdac.spice

# the klayout module comes with the PDK's Python
layout: $(LAYOUT)

$(LAYOUT): layout/flash.py
	mkdir -p build/gds
	$${PYTHON_EXE:-$(PYTHON)} layout/flash.py $@

# the committed picture of the array
plot: $(LAYOUT)
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT) -rd png=doc/flash_layout.png

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

# The main configuration takes every core and the flash configuration one more beside it, so that on two
# cores neither runs alone once the other's short checks are done.
signoff: setup all
	mkdir -p build
	signoff run -j 1 $(FLASH_CONFIG) > build/flash.signoff.log 2>&1 & flash=$$!; \
	signoff run -j $(CORES) $(CONFIG); main=$$?; \
	wait $$flash; other=$$?; \
	echo; echo "signoff run $(FLASH_CONFIG):"; cat build/flash.signoff.log; \
	test $$main -eq 0 && test $$other -eq 0

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: all unit pending signoff

typical: setup all
	signoff sim $(CONFIG) loop --corner tt

# recorded run: clock pin to the cancellation DAC's switch lines at every corner
path: setup all
	mkdir -p records
	{ echo "# written by make path (signoff sim, path bench, flash extracted, other blocks schematic)"; \
	  signoff sim -j $(CORES) $(CONFIG) path --corner tt,ss_hot,ff_cold,ss_cold --out build/path; } | $(RECORD) > records/path.txt

# recorded runs: unit mismatch of both DACs (seed 1) and the loop coefficient k at every corner
dac: setup all
	mkdir -p records
	{ echo "# written by make dac (signoff sim, dac bench, schematic, device mismatch of seed 1)"; \
	  signoff sim -j $(CORES) $(CONFIG) dac --corner tt,ss_hot,ff_cold,ss_cold --out build/dac; } | $(RECORD) > records/dac.txt

kfactor: setup all
	mkdir -p records
	{ echo "# written by make kfactor (signoff sim, kfactor bench, flash extracted, other blocks schematic)"; \
	  signoff sim -j $(CORES) $(CONFIG) kfactor --corner tt,ss_hot,ff_cold,ss_cold --out build/kfactor; } | $(RECORD) > records/k.txt

# recorded runs outside CI at the crossed corners and the two long runs; failures stay in the record
crossed: setup all
	mkdir -p records
	{ echo "# written by make crossed (signoff sim, benches/crossed.toml, flash extracted, other blocks schematic)"; \
	  signoff sim -j $(CORES) $(CROSSED) startup stab path_crossed --corner $(CROSSED_CORNERS) --out build/crossed; \
	  signoff sim -j $(CORES) --samples 2 $(CROSSED) offset_crossed --corner $(CROSSED_CORNERS) --out build/crossed_offset; \
	  signoff sim -j $(CORES) --samples 10 $(CROSSED) offset_crossed --corner ss_lowrc --out build/crossed_offset_ss_lowrc; } \
	  | $(RECORD) > records/crossed.txt

# recorded run: offset with each trip bracketed on the latched decision, at the locked corners and the worst
# crossed one
offset-latched: setup all
	mkdir -p records
	{ echo "# written by make offset-latched (signoff sim, benches/latched.toml, flash extracted, other blocks schematic)"; \
	  signoff sim -j $(CORES) --samples 3 $(LATCHED) offset_latched --corner tt,ss_hot,ff_cold,ss_cold --out build/latched; \
	  signoff sim -j $(CORES) --samples 10 $(LATCHED) offset_latched --corner ss_lowrc --out build/latched_ss_lowrc; } \
	  | $(RECORD) > records/offset_latched.txt

lowrc: setup all
	mkdir -p records
	{ echo "# written by make lowrc (signoff sim, loop at ff_lowrc: ff, -40 C, 1.62 V, low R and C, schematic)"; \
	  signoff sim -j 1 --schematic $(CROSSED) loop_crossed --corner ff_lowrc --out build/lowrc; } | $(RECORD) > records/loop_ff_lowrc.txt

tone-ss-cold: setup all
	mkdir -p records
	{ echo "# written by make tone-ss-cold (signoff sim, tone bench, ss_cold, schematic)"; \
	  signoff sim -j 1 --schematic $(CONFIG) tone --corner ss_cold --out build/tone_ss_cold; } | $(RECORD) > records/tone_ss_cold.txt

clean:
	rm -rf build
