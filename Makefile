SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

BASE_PYTHON ?= python3
VENV := .venv/bin/python
PYTHON ?= $(VENV)
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# Targets that run $(PYTHON) make the venv first when it is missing or older than pyproject.toml, unless
# PYTHON names another interpreter. The stamp is written only after pip has finished.
STAMP := .venv/installed
SETUP := $(if $(filter $(VENV),$(PYTHON)),$(STAMP))

SIZES := cells/opamp_shared.sizes.toml
SLICE := $(addprefix build/lut/,nfet_01v8_lvt_tt_27C.npz pfet_01v8_lvt_tt_27C.npz pfet_01v8_lvt_ff_-40C.npz \
	nfet_01v8_lvt_ss_27C.npz nfet_01v8_lvt_ss_85C.npz pfet_01v8_lvt_ss_85C.npz)

.PHONY: install opamp sizecheck gbwcheck cells schematic layout lut lutci lutcheck lutplots lutbench ports plan capsets noisecheck loopdeck secondsim plots prelayout signoff pending test demo ci

install:
	rm -f $(STAMP)
	$(MAKE) $(STAMP)

$(STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	$(VENV) -m pip install -e '.[test]'
	touch $@

# SIZING
# The sizer reads the tables at all nine points (make lut), repeats size, ports and plan until beta and CL settle,
# and writes the sizes file, its predictions, the ports file and the converged plan; capsets and the schematic follow.
opamp: $(SETUP)
	$(PYTHON) -m boma.cli opamp --role shared --plan plans/audio4.json -o $(SIZES)
	$(MAKE) capsets schematic

# the sizer run again into build/ from the committed plan must give the committed sizes file; needs make lut
SIZECHECK := build/sizecheck
sizecheck: $(SETUP)
	rm -rf $(SIZECHECK) && mkdir -p $(SIZECHECK)
	cp plans/audio4.json $(SIZECHECK)/audio4.json
	$(PYTHON) -m boma.cli opamp --role shared --plan $(SIZECHECK)/audio4.json -o $(SIZECHECK)/sizes.toml \
		--report $(SIZECHECK)/sizing.json --ports $(SIZECHECK)/ports.json --capsets $(SIZECHECK)/capsets.inc \
		--folder build/runs/sizecheck
	diff <(tail -n +2 $(SIZES)) <(tail -n +2 $(SIZECHECK)/sizes.toml)
	@echo "sizecheck: the sizer gives the committed sizes"

# the sizer's GBW and slew rate at tt 27 C against ngspice on the committed schematic
gbwcheck: $(SETUP) | $(SLICE)
	$(PYTHON) -m boma.opamp.gbwcheck

# SCHEMATIC AND LAYOUT
# signoff works on the schematic built here, and its rebuilt check holds the committed one equal to it.
cells: $(SETUP)
	$(PYTHON) -m boma.opamp.netlist $(SIZES) -o build/cells/opamp_shared.spice

schematic: $(SETUP)
	$(PYTHON) -m boma.opamp.netlist $(SIZES) -o cells/opamp_shared.spice

layout: $(SETUP)
	mkdir -p build/layout build/gds
	$(PYTHON) -m boma.layout.opamp_shared --sizes $(SIZES) --tcl build/layout/opamp_shared.tcl --gds build/gds/opamp_shared.gds

# GM/ID TABLES
lut: $(SETUP)
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt ss ff --temps -40 27 85

# the slice that the tests read: tt 27 C, the review's corner points (pfet ff -40 C, nfet ss 27 C) and the sizer's
# slowest point (ss 85 C); CI builds every table, because the sizer's own run there reads all nine points
lutci: $(SETUP)
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt --temps 27
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices pfet_01v8_lvt --corners ff --temps -40
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt --corners ss --temps 27
	$(PYTHON) -m boma.cli lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners ss --temps 85

# the slice, built only when a table of it is missing
$(SLICE) &: | $(SETUP)
	$(MAKE) lutci

# the tables against direct operating points at every corner and temperature; needs make lut
lutcheck: $(SETUP)
	$(PYTHON) -m boma.gmid.check --tables build/lut --corners tt ss ff --temps -40 27 85

lutplots: $(SETUP)
	$(PYTHON) doc/figures/lut.py --tables build/lut

lutbench: $(SETUP)
	$(PYTHON) -m boma.gmid.benchmark -o build/benchmark/lut.json

# LOOP PLAN
# The plan takes the op-amp's input and output capacitance and input noise from the committed schematic.
ports: $(SETUP)
	$(PYTHON) -m boma.opamp.ports cells/opamp_shared.spice -o plans/opamp_shared_ports.json

plan: $(SETUP)
	$(PYTHON) -m boma.cli loop --order 4 --osr 128 --bw 20e3 --shared-from 2 --ports plans/opamp_shared_ports.json -o plans/audio4.json

capsets: $(SETUP)
	$(PYTHON) -m boma.cli loop --plan plans/audio4.json --capsets benches/opamp_shared/capsets.inc

# the first integrator's kT/C and op-amp noise as trnoise sources against .noise
noisecheck: $(SETUP)
	$(PYTHON) -m boma.loop.noise --plan plans/audio4.json

loopdeck: $(SETUP)
	$(PYTHON) -m boma.loop.deck plans/audio4.json -o benches/loop/audio4.sp

secondsim: $(SETUP)
	$(PYTHON) -m boma.cli loop --second-sim plans/audio4.json

plots: $(SETUP)
	$(PYTHON) doc/figures/loop_audio4.py plans/audio4.json
	$(PYTHON) doc/figures/current_model.py plans/audio4.json

# every bench on the schematic at the nine corner and temperature points, worst figure per row
prelayout: $(SETUP)
	$(PYTHON) -m boma.bench.sweep --netlist cells/opamp_shared.spice

# SIGNOFF
signoff:
	signoff run signoff/opamp_shared.toml

pending:
	@cat signoff/pending

# TESTS
test: $(SETUP) | $(SLICE)
	@$(PYTHON) -m pytest -q tests || { status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; exit $$status; }

# JOBS
demo: $(SETUP)
	@echo "demo 1/6: gm/ID tables at tt, ss, ff and -40, 27, 85 C"
	$(MAKE) lut
	@echo "demo 2/6: loop plan with the committed op-amp's ports"
	$(MAKE) plan
	@echo "demo 3/6: sizing the shared op-amp, with the size, ports and plan iterations"
	$(MAKE) opamp
	@echo "demo 4/6: schematic for signoff"
	$(MAKE) cells
	@echo "demo 5/6: layout through Magic"
	$(MAKE) layout
	@echo "demo 6/6: signoff"
	$(MAKE) signoff

ci:
	$(MAKE) lut
	$(MAKE) test
	$(MAKE) sizecheck
	$(MAKE) cells
	$(MAKE) layout
	$(MAKE) signoff
	$(MAKE) pending
