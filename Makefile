SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

BASE_PYTHON ?= python3
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(BASE_PYTHON))
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

SIZES := cells/opamp_shared.sizes.toml

.PHONY: install cells schematic layout lut lutci lutcheck lutplots lutbench ports plan capsets noisecheck loopdeck secondsim plots prelayout signoff pending test demo ci

install:
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/python -m pip install -e '.[test]'

# SCHEMATIC AND LAYOUT
# signoff works on the schematic built here, and its rebuilt check holds the committed one equal to it.
cells:
	$(PYTHON) -m boma.opamp.netlist $(SIZES) -o build/cells/opamp_shared.spice

schematic:
	$(PYTHON) -m boma.opamp.netlist $(SIZES) -o cells/opamp_shared.spice

layout:
	mkdir -p build/layout build/gds
	$(PYTHON) -m boma.layout.opamp_shared --sizes $(SIZES) --tcl build/layout/opamp_shared.tcl --gds build/gds/opamp_shared.gds

# GM/ID TABLES
lut:
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt ss ff --temps -40 27 85

# the slice that the tests read: tt 27 C, and the review's corner points (pfet ff -40 C, nfet ss 27 C)
lutci:
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt --temps 27
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices pfet_01v8_lvt --corners ff --temps -40
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt --corners ss --temps 27

# the tables against direct operating points at every corner and temperature; needs make lut
lutcheck:
	$(PYTHON) -m boma.gmid.check --tables build/lut --corners tt ss ff --temps -40 27 85

lutplots:
	$(PYTHON) doc/figures/lut.py --tables build/lut

lutbench:
	$(PYTHON) -m boma.gmid.benchmark -o build/benchmark/lut.json

# LOOP PLAN
# The plan takes the op-amp's input and output capacitance and input noise from the committed schematic.
ports:
	$(PYTHON) -m boma.opamp.ports cells/opamp_shared.spice -o plans/opamp_shared_ports.json

plan:
	$(PYTHON) -m boma.cli loop --order 4 --osr 128 --bw 20e3 --shared-from 2 --ports plans/opamp_shared_ports.json -o plans/audio4.json

capsets:
	$(PYTHON) -m boma.cli loop --plan plans/audio4.json --capsets benches/opamp_shared/capsets.inc

# the first integrator's kT/C and op-amp noise as trnoise sources against .noise
noisecheck:
	$(PYTHON) -m boma.loop.noise --plan plans/audio4.json

loopdeck:
	$(PYTHON) -m boma.loop.deck plans/audio4.json -o benches/loop/audio4.sp

secondsim:
	$(PYTHON) -m boma.cli loop --second-sim plans/audio4.json

plots:
	$(PYTHON) doc/figures/loop_audio4.py plans/audio4.json
	$(PYTHON) doc/figures/current_model.py plans/audio4.json

# every bench on the schematic at the nine corner and temperature points, worst figure per row
prelayout:
	$(PYTHON) -m boma.bench.sweep --netlist cells/opamp_shared.spice

# SIGNOFF
signoff:
	signoff run signoff/opamp_shared.toml

pending:
	@cat signoff/pending

# TESTS
test:
	@$(PYTHON) -m pytest -q tests || { status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; exit $$status; }

# JOBS
demo:
	$(MAKE) cells
	$(MAKE) layout
	$(MAKE) signoff

ci:
	$(MAKE) lutci
	$(MAKE) test
	$(MAKE) cells
	$(MAKE) layout
	$(MAKE) signoff
	$(MAKE) pending
