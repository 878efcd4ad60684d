# scree-cascade build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/modulator.toml
CORNER ?= tt
RTL := rtl/modulator_logic.sv
CELLS := $(wildcard spice/*.spice)
export TMPDIR := /tmp

.PHONY: all build gmid cosim lint synth cosim-smoke wireload test modulator bench signoff pending clean

all: build

build: cosim lint synth wireload

# gm/ID tables of the core devices
gmid:
	$(PYTHON) tools/gmid.py

# logic for the d_cosim runs
cosim: build/cosim/logic_cosim.vvp

build/cosim/logic_cosim.vvp: $(RTL) benches/cosim/logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s logic_cosim -o $@ $^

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
	$(PYTHON) tools/wireload.py --check $(CELLS)

test: build
	$(PYTHON) -m pytest -q tests

# typical modulator run, printed
modulator: build
	$(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER)

# one bench at one corner: make bench BENCH=ota1_dc CORNER=ss_cold
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
