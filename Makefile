# ---------------------------------------------------------------------------
# Makefile  Sunlift netlists, simulation and sign-off
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := sunlift_clkgen sunlift_pump sunlift_div sunlift_comp sunlift_clamp
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/sunlift.toml
PYTHON     ?= python3
SIMDIR     := build/signoff/sunlift.sim.regulation/spec/regulation/tt

.PHONY: netlist sim test unit signoff clean

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# regulation at typical, its figures and the start-up plot
sim: netlist
	signoff sim $(CONFIG) regulation --corner tt --at vdd=0.6
	$(PYTHON) scripts/plot_startup.py $(SIMDIR)/vdd=0.6/regulation.dat docs/startup_tt.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
