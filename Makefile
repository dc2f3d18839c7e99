# SORBIT build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3

.PHONY: all netlist sim check test signoff clean

all: netlist sim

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

# converter at tt: bitstream average, ideal average and their difference
sim: netlist
	signoff sim signoff/sorbit.toml modulator --corner tt

test:
	$(PYTHON) -m pytest -q tests

# unit tests, then every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  [ $$code -eq 0 ] || exit $$code; \
	done

check: test signoff
