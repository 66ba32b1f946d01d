PYTHON ?= python3
CONFIG := signoff/dacnotch.toml

RTL := rtl/resonator.sv
COSIM := build/rtl/resonator_cosim.vvp

.PHONY: all rtl cells test unit signoff typical pending clean

all: rtl cells

rtl: $(COSIM)

$(COSIM): $(RTL) sim/resonator_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) sim/resonator_cosim.sv

# the committed netlist must equal a fresh one
cells: cells/cdac.py cells/cdac.spice
	mkdir -p build/cells
	$(PYTHON) cells/cdac.py build/cells/cdac.spice
	cmp build/cells/cdac.spice cells/cdac.spice

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: all unit pending signoff

typical: all
	signoff sim $(CONFIG) loop --corner tt

clean:
	rm -rf build
