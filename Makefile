# SORBIT build

# the kit and the OpenROAD flow where this machine keeps them, unless set
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3

.PHONY: all netlist sim check test signoff clean convergence

all: netlist layout decimator sim

netlist: $(NETLISTS)

# Netlist one xschem leaf as a subcircuit. xschem exits 1 without a netlist
# when HOME has no .xschem folder, so the folder is made first.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

clean:
	rm -rf build

# Run the converter once at tt and 27 C, and print the bitstream average, the
# ideal average and their difference. Rows are judged by make check, so the
# exit status only says whether the run itself gave its figures.
sim: netlist
	@mkdir -p build/sim
	@echo "modulator at tt, 27 C (about 10 CPU minutes)"
	@$(PYTHON) benches/cpu_time.py build/sim/modulator.cpu \
	  signoff sim signoff/sorbit.toml modulator --corner tt --at temp=27 -j 1 --out build/sim/modulator \
	  > build/sim/modulator.log 2>&1; \
	  line=$$(grep -E '^modulator tt' build/sim/modulator.log | grep -oE '\b(average|ideal|error|retiming_misses|supply_power_uw)=[^,]+' | tr '\n' ' '); \
	  case "$$line" in *average=*ideal=*error=*) echo "$$line"; cat build/sim/modulator.cpu;; \
	    *) cat build/sim/modulator.log; echo "the modulator run gave no figures"; exit 1;; esac

test:
	$(PYTHON) -m pytest -q tests

# sinc2 decimator: the Icarus benches, then the flow on sky130hd (about 4 CPU minutes)
.PHONY: decimator
decimator:
	@echo "decimator: Icarus benches"
	@$(PYTHON) benches/decimator.py build/decimator/bench
	@echo "decimator: OpenROAD flow on sky130hd"
	@$(PYTHON) benches/decimator_flow.py build/decimator/flow

# unit tests, then every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each run's CPU time is that of signoff and every simulator it waited for.
signoff: netlist layout
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  $(PYTHON) benches/cpu_time.py build/$$name.cpu signoff run $$config > build/$$name.signoff.log 2>&1; code=$$?; \
	  cat build/$$name.signoff.log; \
	  echo "signoff run $$config: $$(cat build/$$name.cpu 2>/dev/null || echo 'no CPU time recorded')"; \
	  [ $$code -eq 0 ] || exit $$code; \
	done

check: test signoff

# datasheet curves from the spec folder of a sign-off run
.PHONY: plots
plots:
	@[ -n "$(SPEC)" ] || { echo "name the spec folder of a sign-off run: make plots SPEC=build/signoff/sorbit/spec"; exit 1; }
	$(PYTHON) doc/plots.py $(SPEC) --source "$(SPEC)"

# margins table of a sign-off run, from its reports
.PHONY: margins
REPORT ?= build/signoff/sorbit/report.json build/signoff/int1_core/report.json
margins:
	@[ -n "$(RUN)" ] || { echo "name the run of the reports: make margins RUN=\"CI run of commit abc1234\" [REPORT=...]"; exit 1; }
	$(PYTHON) doc/margins.py $(REPORT) --run "$(RUN)"

# int1 core layout and its picture
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	@echo "layout int1_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1_core.tcl < /dev/null > build/layout/int1_core.log 2>&1; \
	  grep -q '^int1_core: [0-9.]* x [0-9.]* um' build/layout/int1_core.log && [ -f build/layout/int1_core.gds ] \
	  || { cat build/layout/int1_core.log; echo "layout of int1_core failed"; exit 1; }
	@grep '^int1_core:' build/layout/int1_core.log

layout-png: layout
	$(PYTHON_EXE) layout/int1_core_png.py build/layout/int1_core.gds doc/int1_core_layout.png

# Option convergence of the converter deck: each point runs the modulator bench,
# then the same deck with its tolerances halved, and compares bits and D edges.
CONVERGENCE := build/convergence/tt_-40.json build/convergence/fast_hot_85.json
.PHONY: $(CONVERGENCE)

convergence: netlist $(CONVERGENCE)
	$(PYTHON) benches/convergence.py table doc/convergence.md $(CONVERGENCE)

build/convergence/tt_-40.json:
	-$(PYTHON) benches/convergence.py point tt -40 1.8

build/convergence/fast_hot_85.json:
	-$(PYTHON) benches/convergence.py point fast_hot 85 1.98

# readout linearity outside CI: the readout at the card ratios of -40, 20 and
# 85 C for 1000 clocks each, against the model, into doc/linearity.md
.PHONY: linearity
linearity: netlist
	$(PYTHON) benches/linearity.py

# crossing corners outside CI: each block's shortest bench once at each corner
# of benches/crossings.toml, judged by the project's rows, into doc/crossings.md
.PHONY: crossings
crossings: netlist
	$(PYTHON) benches/crossings.py
