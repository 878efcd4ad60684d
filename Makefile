# scree-cascade build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/modulator.toml
CORNER ?= tt
RTL := rtl/modulator_logic.sv
CELLS := $(wildcard spice/*.spice)
# drawn cells take their loads from extraction
DRAWN := spice/ota1.spice spice/int1_sc.spice
export TMPDIR := /tmp

.PHONY: sine crossings layout layout-png all build venv gmid cosim lint synth cosim-smoke model-sim wireload test model logic datasheet-plots modulator bench signoff pending clean

all: build

build: venv cosim lint synth wireload layout model-sim

# Python packages of the project, in its own environment
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# first integrator drawn from its netlists, GDS in build/gds; OTA1's extraction with
# its parallel fingers merged, which the sign-off simulates, in build/merged
layout: venv
	$(PYTHON) layout/int1.py
	$(SIGNOFF) extract -D ota1_extracted= $(CONFIG) ota1
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/ota1.spice build/merged/ota1.spice

# pictures of the drawn cells for doc/img, with the klayout module of PYTHON_EXE
layout-png: layout
	$(PYTHON_EXE) layout/render.py

# gm/ID tables of the core devices
gmid:
	$(PYTHON) tools/gmid.py

# logic for the d_cosim runs
cosim: build/cosim/logic_cosim.vvp

build/cosim/logic_cosim.vvp: $(RTL) benches/cosim/logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s logic_cosim -o $@ $^

# real-number model with the logic in Verilator, for the long records
MODEL := model/cascade_model_pkg.sv model/delaying_integrator.sv model/cascade_model.sv
model-sim: build/model/model_bench

# -ffp-contract=off keeps the ideal model bit-exact against the Python cascade on hosts with FMA
build/model/model_bench: $(MODEL) model/model_bench.sv $(RTL)
	verilator --lint-only -Wall --top-module cascade_model $(MODEL)
	mkdir -p build/model/obj
	verilator --binary -Wall --top-module model_bench --Mdir build/model/obj -o ../model_bench \
		--build-jobs 2 -CFLAGS "-O2 -ffp-contract=off" $(MODEL) model/model_bench.sv $(RTL)

# fail on any Icarus or Verilator warning
lint:
	@out="$$(iverilog -g2012 -Wall -o /dev/null $(RTL) 2>&1)"; echo "$$out"; test -z "$$out"
	verilator --lint-only -Wall $(RTL)

# synthesise to generic cells
synth:
	mkdir -p build/logic
	yosys -q -p "read_slang $(RTL); synth -top modulator_logic; tee -o build/logic/yosys_stat.txt stat"
	grep -E "^ +[0-9]+ +cells" build/logic/yosys_stat.txt

# logic through d_cosim in a short ngspice run
cosim-smoke: build/cosim/logic_cosim.vvp
	rm -rf build/cosim/smoke
	mkdir -p build/cosim/smoke
	cp build/cosim/logic_cosim.vvp build/cosim/smoke/
	cd build/cosim/smoke && ngspice -b ../../../tests/cases/cosim_smoke.sp > run.log 2>&1
	tail -n 3 build/cosim/smoke/logic_trace.txt

# estimated wire loads are up to date
wireload:
	$(PYTHON) tools/wireload.py --check $(filter-out $(DRAWN),$(CELLS))

test: build
	$(PYTHON) -m pytest -q tests

# block fixtures and the calibrated model at one corner, printed
model: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model-run

# self-checking logic bench around the model
logic: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) tools/logic_bench.py --out build/logic-bench

# datasheet plots from the model parameters of `make model` at tt, outside CI
datasheet-plots: model
	$(PYTHON) tools/datasheet_plots.py --params build/model-run/spec/model/$(CORNER)/model_params.txt --run "$(RUN)"

# typical modulator run, printed
modulator: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER) --at input_fs=0.5 --out build/modulator

# one bench at one corner: make bench BENCH=ota1_dc CORNER=ss_cold
bench: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run $(CONFIG)

# noiseless transistor sine record beside the model at one corner, outside CI (about an hour at 2,048 cycles)
# make sine CORNER=ss_hot; CYCLES=256 SETTLE=64 checks the tooling on a short record
CYCLES ?= 2048
SETTLE ?= 256
sine: build
	SINE_SETTLE=$(SETTLE) PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim benches/sine.toml sine \
		--corner $(CORNER) --at cycles=$(CYCLES) --out build/sine-$(CORNER)-$(CYCLES)
	cat build/sine-$(CORNER)-$(CYCLES)/spec/sine/*/sine_result.txt

# block benches at the crossing corners, outside CI (about 5 minutes on 8 cores)
crossings: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) tools/crossings.py

# logic through the stock OpenROAD flow on every core, routed and timed in build/flow
.PHONY: flow
flow:
	python3 tools/flow.py --out build/flow

pending:
	@cat signoff/pending

clean:
	rm -rf build
