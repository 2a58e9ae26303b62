# Huallo build, benches and checks
export PDK ?= ihp-sg13g2
override PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := cb_stage ce_stage ef_buffer ptat_bias
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all netlist check test signoff table clean
BENCHES := rf stab rin tran

all: netlist
	@for bench in $(BENCHES); do \
	  signoff sim signoff/huallo.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@cat build/signoff/huallo.sim.*/spec/table.md

check: netlist test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/huallo.toml
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

-include jopt/jopt.mk

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@

clean:
	rm -rf build
