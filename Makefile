# GIRTH build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean

all: netlist cosim

netlist: $(NETLISTS)

# netlist each leaf schematic; xschem wants its own folder under HOME and a memory undo buffer
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $<"; exit 1; }

clean:
	rm -rf build

# co-simulated control logic, loaded by ngspice's d_cosim through the installed ivlng.vpi
COSIM_VVP := build/cosim/girth_ctrl.vvp

.PHONY: cosim

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/girth_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s girth_ctrl -o $@ $<

# main job and tests
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim test pytest signoff characteristic temperature-sweep

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

sim: deps all
	signoff sim benches/sim.toml sim --corner tt_027C_1v80

pytest: deps all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# refit the code-to-temperature characteristic at typical from the transistor oscillator
characteristic: all
	signoff sim benches/characteristic.toml characteristic --corner tt_027C_1v80

# read 0 to 70 degC in 10 degC steps after the 27 degC trim at each corner; outside CI
SWEEP_CORNERS := tt_027C_1v80 ss_000C_1v62 ff_070C_1v98

temperature-sweep: all
	@for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/temperature_sweep.toml temperature_sweep --corner $$corner \
	        --out build/temperature-sweep/$$corner || exit 1; \
	    grep -h '^temperature: ' build/temperature-sweep/$$corner/spec/temperature_sweep/$$corner/command.log \
	        | sed -n '/sweep at/,$$p' | sed 's/^temperature: //'; \
	done
