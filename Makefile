# GIRTH build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SUBCIRCUITS := $(patsubst cells/%.sch,build/netlist/sub/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean

all: netlist cosim layout

netlist: $(NETLISTS) $(SUBCIRCUITS)

# netlist each leaf schematic; xschem wants its own folder under HOME and a memory undo buffer
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $<"; exit 1; }

# the same netlists as subcircuits, for decks that hold a cell the sign-off does not list
build/netlist/sub/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/sub
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@

clean:
	rm -rf build

# drawn cells, each by Magic from its own script; a failed script leaves no layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := girth_core ramp comparator pnp_ref
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
LAYOUT_PNGS := $(patsubst %,doc/%_layout.png,$(DRAWN))

.PHONY: layout layout-png

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@grep -q '^$*: wrote' build/layout/$*.log && test -s $@ || { cat build/layout/$*.log; echo "no layout from layout/$*.tcl"; rm -f $@; exit 1; }
	@grep '^$*: ' build/layout/$*.log

# pictures of the layouts for the documents
layout-png: $(LAYOUT_PNGS)

doc/%_layout.png: build/layout/%.gds layout/render.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/render.py

# co-simulated control logic, loaded by ngspice's d_cosim through the installed ivlng.vpi
COSIM_VVP := build/cosim/girth_ctrl.vvp
RTL_SIM := rtl/girth_ctrl.sv rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv

.PHONY: cosim

cosim: $(COSIM_VVP)

# the clock-gate cell is the kit's in synthesis and the project's model in simulation
$(COSIM_VVP): $(RTL_SIM)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s girth_ctrl -o $@ $(RTL_SIM)

# main job and tests
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim test pytest signoff characteristic breakdown crossings temperature-sweep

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

# share of each device group in the mismatch of the 70 degC reading, at typical
breakdown: all
	signoff sim benches/breakdown.toml breakdown --corner tt_027C_1v80 --out build/breakdown

# each block's shortest bench once at the crossings, outside CI
CROSSINGS := ss_000C_1v62 ss_000C_1v98 ss_070C_1v62 ff_070C_1v62 ss_000C_1v62_lowrc ff_070C_1v98_highrc
CROSSING_BENCHES := wake loop comparator supply_dip

crossings: all
	@rm -f build/crossings.txt; mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $$corner"; \
	  if signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner-$$bench \
	       > build/crossings/$$corner-$$bench.log 2>&1; \
	  then echo "$$corner $$bench ran" >> build/crossings.txt; \
	  else echo "$$corner $$bench FAILED" >> build/crossings.txt; fi; \
	  grep '^row ' build/crossings/$$corner-$$bench.log | sed "s/^/    /" >> build/crossings.txt; done; done
	@cat build/crossings.txt

# read 0 to 70 degC in 10 degC steps after the 27 degC trim at each corner; outside CI
SWEEP_CORNERS := tt_027C_1v80 ss_000C_1v62 ff_070C_1v98

temperature-sweep: all
	@for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/temperature_sweep.toml temperature_sweep --corner $$corner \
	        --out build/temperature-sweep/$$corner || exit 1; \
	    grep -h '^temperature: ' build/temperature-sweep/$$corner/spec/temperature_sweep/$$corner/command.log \
	        | sed -n '/sweep at/,$$p' | sed 's/^temperature: //'; \
	done

# datasheet plots from the last sign-off run of signoff/girth.toml
SIGNOFF_RUN ?= build/signoff/girth

.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) --out doc

# girth_ctrl through the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners
.PHONY: flow

flow:
	$(PYTHON) benches/flow.py

# parameter sets of the real-number model at each corner from block decks; outside CI
MODEL_CORNERS ?= tt_027C_1v80 ss_000C_1v62 ff_070C_1v98

.PHONY: model-parameters model-records

model-parameters: all
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim benches/model_parameters.toml model_parameters --corner $$corner \
	        --out build/model-parameters/$$corner || exit 1; \
	    grep -h '^model_parameters: ' build/model-parameters/$$corner/spec/model_parameters/$$corner/command.log; \
	done

# the model's records over temperature, trim words and a spread of parts; outside CI
model-records: cosim
	$(PYTHON) model/records.py --out build/model-records.txt

# trim records of the process and mismatch spread; outside CI
RECORD_CORNERS := ss_000C_1v62 ff_070C_1v98
PROCESS_CORNERS := $(shell sed -n 's/^name = "\(.*_cap[a-z]*\)"$$/\1/p' benches/process_corners.toml | paste -sd, -)
RECORD_JOBS ?= 6

.PHONY: trim-record tester-window process-readout

# trim 20 mismatch samples at the slow and at the fast corner; a refused sample still leaves its record
trim-record: all
	@for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/girth.toml temperature --corner $$corner --samples 20 -j $(RECORD_JOBS) \
	        --out build/trim-record/$$corner > build/trim-record-$$corner.log 2>&1 || true; \
	    $(PYTHON) tools/records.py trim build/trim-record/$$corner || exit 1; \
	done

# trim the 20 mismatch samples at typical from tester temperatures of 15 to 45 degC
tester-window: all
	-signoff sim benches/tester_window.toml temperature --corner tt_027C_1v80 --samples 20 -j $(RECORD_JOBS) \
	    --out build/tester-window > build/tester-window.log 2>&1
	$(PYTHON) tools/records.py testers build/tester-window

# MIM index of a word-16 read at 27 degC for each process with each MIM corner
process-readout: all
	-signoff sim benches/process_corners.toml process_readout --corner $(PROCESS_CORNERS) -j $(RECORD_JOBS) \
	    --out build/process-readout > build/process-readout.log 2>&1
	$(PYTHON) tools/records.py process build/process-readout
