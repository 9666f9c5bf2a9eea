# moistureadc build, tests and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/moistureadc.toml
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all venv logic gds lint test sim crossings signoff check clean

all: venv logic gds

# Python environment for the model, the benches and the tests
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# Compiled SAR logic for the d_cosim co-simulation
build/sar_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

logic: build/sar_cosim.vvp

# Drawn core, from its script and the schematics that give its sizes
build/gds/core.gds: layout/core.py cells/core.spice cells/comparator.spice cells/integrator.spice $(VENV)/.done
	$(PYTHON) layout/core.py

gds: build/gds/core.gds

# Read the logic with every tool that will see it
lint: $(RTL)
	verilator --lint-only -Wall -Irtl rtl/sar_logic.sv
	iverilog -g2012 -o /dev/null $(RTL)
	yosys -q -p "read_verilog -sv rtl/sar_logic.sv; synth -top sar_logic; check -assert"

test: venv
	$(PYTHON) -m pytest -q tests

# The converter at typical, as sign-off runs it
sim: all
	signoff sim $(CONFIG) convert --corner tt

# Each block's shortest bench at the crossings of the specification's ranges, outside sign-off;
# the results go to build/crossings.txt and, by hand, to the design notes
CROSSINGS := ff_passives_high ss_passives_low "ss_cold --at temp=125" "ff_hot --at vdd=1.62"

crossings: all
	rm -f build/crossings.txt
	for bench in decision bootstrap array large_input second_decision; do \
	  for corner in $(CROSSINGS); do \
	    echo "== $$bench $$corner" | tee -a build/crossings.txt; \
	    out=$$(signoff sim signoff/crossings.toml $$bench --corner $$corner 2>&1); \
	    row=$$(echo "$$out" | grep '^row ') || { echo "$$out"; exit 1; }; \
	    echo "$$row" | tee -a build/crossings.txt; \
	  done; \
	done

signoff: all
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# The README's test command: unit tests, then the whole sign-off; SIGNOFF FAIL exits 1
check: all lint test
	signoff run signoff/core.toml; core=$$?; signoff run $(CONFIG); status=$$?; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$(( core > status ? core : status ))

clean:
	rm -rf build
