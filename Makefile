# ---------------------------------------------------------------------------
# Makefile  Sunlift build, simulation and sign-off
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := sunlift_clkgen sunlift_pump sunlift_div sunlift_comp sunlift_clamp
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
PYTHON     ?= python3

.PHONY: netlist sim test clean

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

clean:
	rm -rf build
