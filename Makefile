# ---------------------------------------------------------------------------
# Makefile  Sunlift netlists, simulation and sign-off
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := sunlift_clkgen sunlift_pump sunlift_div sunlift_comp sunlift_clamp
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/sunlift.toml
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS    := signoff/sunlift.toml signoff/sunlift_pump.toml
SIMDIR     := build/signoff/sunlift.sim.regulation/spec/regulation/tt_vdd_0.6

.PHONY: deps netlist layout extraction sim test unit signoff crossings sweeps datasheet model-lint burst clean

netlist: $(NETLISTS)

# Python packages the measurements, plots and tests import
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

# xschem netlist of one leaf: $(call xschem_netlist,SCHEMATIC,TARGET,CELL)
define xschem_netlist
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $(1)
	@test -s $(2) || { echo "xschem wrote no netlist for $(1)"; exit 1; }
	@grep -q '^\.subckt $(3) ' $(2) || { echo "$(2) has no .subckt $(3)"; exit 1; }
endef

build/xschem/%.spice: xschem/%.sch
	$(call xschem_netlist,$<,$@,$*)

# The pump's p-well-to-tub junctions have their anode off ground (on vin and v1).
# There the kit pw2dn card's 1e-12 Ohm series resistance leaves ngspice-45 an
# internal node that creates and loses charge, so the pump netlist uses the
# kit's own card without that resistance, copied from the kit at build time.
PW2DN      := sky130_fd_pr__model__parasitic__diode_pw2dn
DIODES     := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice

build/xschem/sunlift_pump.spice: xschem/sunlift_pump.sch
	$(call xschem_netlist,$<,$@,sunlift_pump)
	@test -f $(DIODES) || { echo "no kit diode models at $(DIODES)"; exit 1; }
	awk '/^\.subckt +$(PW2DN) a c/,/^\.ends/' $(DIODES) > $@.pw2dn
	@test "$$(grep -c '^+ rs = ' $@.pw2dn)" = 1 || { echo "kit $(PW2DN) card not as expected"; exit 1; }
	sed -i 's/ $(PW2DN) / sunlift_pw2dn_norz /' $@
	sed '/^+ rs = /d; s/$(PW2DN)/sunlift_pw2dn_norz/' $@.pw2dn >> $@
	rm $@.pw2dn
	@test "$$(grep -c 'sunlift_pw2dn_norz' $@)" -ge 4 || { echo "$@: pw2dn not replaced"; exit 1; }

# ---- pump core layout --------------------------------------------------------
# Magic draws the pump (layout/sunlift_pump.tcl) into build/layout: the .mag,
# the GDS, and its drawn well junctions as a subcircuit. Magic extracts no
# well junction, so LVS takes the schematic less its junction diodes
# (sunlift_pump.lvs.spice) and the pump benches tie the drawn ones to the cell.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout/sunlift_pump
JUNCTION   := ^X(D[A-Z0-9]+) .*(parasitic__diode_|sunlift_pw2dn_norz)

layout: $(LAYOUT).gds $(LAYOUT).lvs.spice doc/sunlift_pump_layout.png

$(LAYOUT).gds: layout/sunlift_pump.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sunlift_pump.tcl > magic.log 2>&1
	@grep -E '^(DRC errors|junction)' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	@test -f $(DIODES) || { echo "no kit diode models at $(DIODES)"; exit 1; }
	awk '/^\.subckt +$(PW2DN) a c/,/^\.ends/' $(DIODES) | sed '/^+ rs = /d; s/$(PW2DN)/sunlift_pw2dn_norz/' >> $(LAYOUT).junctions.spice

# the schematic less its junction diodes, which must be the drawn ones by name
$(LAYOUT).lvs.spice: build/xschem/sunlift_pump.spice $(LAYOUT).gds
	grep -vE '$(JUNCTION)' $< | awk '/^\.subckt +sunlift_pw2dn_norz/{skip=1} !skip{print} /^\.ends/{skip=0}' > $@
	@grep -oE '$(JUNCTION)' $< | sed -E 's/^X(D[A-Z0-9]+) .*/\1/' | sort > $@.wanted
	@grep -oE '^X(D[A-Z0-9]+) ' $(LAYOUT).junctions.spice | sed -E 's/^X//; s/ $$//' | sort > $@.drawn
	@diff $@.wanted $@.drawn || { echo "schematic junction diodes (<) differ from the drawn ones (>)"; exit 1; }
	@rm $@.wanted $@.drawn

# The pump's extraction with each switch's fingers merged into one device, as
# the schematic has it, for whole-macro runs on the drawn pump: finger by
# finger such a run took about twice as long. Needs an LVS match.
extraction: $(LAYOUT).merged.spice

$(LAYOUT).merged.spice: $(LAYOUT).gds $(LAYOUT).lvs.spice scripts/merge_fingers.py
	signoff extract signoff/sunlift_pump.toml sunlift_pump
	$(PYTHON) scripts/merge_fingers.py build/extracted/sunlift_pump.spice $@

# a small picture of the layout, committed; made by this rule
doc/sunlift_pump_layout.png: $(LAYOUT).gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# one regulation run at typical 0.6 V (no mismatch samples), its figures and the start-up plot
sim: deps netlist
	signoff sim $(CONFIG) regulation --corner tt --at vdd=0.6 --samples 0
	@test -s $(SIMDIR)/regulation.dat || { echo "no table at $(SIMDIR)/regulation.dat"; exit 1; }
	$(PYTHON) scripts/plot_startup.py $(SIMDIR)/regulation.dat build/startup_tt.png
	@echo "start-up plot: build/startup_tt.png"

unit: deps
	$(PYTHON) -m pytest -q tests

# ---- real-number model ---------------------------------------------------------
# Verilator exits non-zero on any warning under -Wall, so a lint finding fails.
MODEL_SOURCES := model/sunlift.sv model/sunlift_tb.sv
VERILATOR_LINT := verilator --lint-only --timing -Wall --no-sched-zero-delay
BURSTDIR       := build/sim/burst/spec/burst/tt_vdd_0.6

model-lint:
	$(VERILATOR_LINT) model/sunlift.sv --top-module sunlift
	$(VERILATOR_LINT) $(MODEL_SOURCES) --top-module sunlift_tb

# the burst bench at typical 0.6 V, then the transistors against the model
# over the burst's first 50 us, and doc/burst_model.png
burst: deps netlist
	signoff sim $(CONFIG) burst --corner tt --at vdd=0.6 --samples 0 --out build/sim/burst
	$(PYTHON) model/burst.py --compare $(BURSTDIR)

# every configuration in signoff/; a failed one fails make after all have run
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: deps netlist layout unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# each block's shortest bench at the crossings of the ranges (outside CI)
CROSSING_BENCHES := pump_strength clkgen_timing comp_timing div_ratio clamp_discharge
crossings: netlist
	scripts/crossings.sh $(CROSSING_BENCHES)

# mismatch sweeps longer than CI allows (outside CI), recorded in doc/sweeps_runs.md
sweeps: deps netlist
	scripts/sweeps.sh

# datasheet sweeps, plots and tables (outside CI); VALUES is a signoff run's
# values table, by default the last `signoff run` of this configuration
VALUES ?= build/signoff/sunlift/spec/values.csv
RUN    ?= the last signoff run of $(CONFIG) in this checkout
datasheet: deps netlist layout
	scripts/datasheet.sh
	$(PYTHON) scripts/datasheet_plots.py build/datasheet doc --into doc/datasheet.md
	$(PYTHON) scripts/datasheet_table.py $(VALUES) $(CONFIG) signoff/pending --run "$(RUN)" \
	  --into doc/datasheet.md

clean:
	rm -rf build
