# gladrv build: netlists from xschem, the logic, its synthesis, simulation and the sign-off check.
# `make test` builds everything from source and runs `signoff run` whole on each configuration in
# signoff/; only its last line SIGNOFF PASS is a sign-off.

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
KIT_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIB_TT       := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON       ?= python3
CELLS        := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS    := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
RTL          := rtl/ctrl.sv rtl/memctl.sv rtl/gladrv_logic.sv
CONFIGS      := $(wildcard signoff/*.toml)
# runs at once: each whole-circuit ngspice process holds about 2.5 GB (6 GB for the power bench, whose
# logic is transistors), one at a time for each retain run; five at once stay within a 24 GB machine
SIGNOFF_JOBS ?= 5
PLOT_RUN     ?= build/signoff/retain.sim.retain/spec/retain/tt_pattern_1_sample_1
SIGNOFF_CFGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl synth sim retain unit test plots power power-corners clean

all: netlist rtl synth

# ---- leaf cells: xschem schematics to SPICE subcircuits ----
netlist: $(CELL_NETS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ \
	  || { echo "netlist of $* is missing or cut short: $@"; rm -f $@; exit 1; }

# ---- logic: compiled for ngspice's d_cosim (Icarus), with the kit's functional cell models ----
rtl: build/rtl/gladrv_logic.vvp

build/rtl/gladrv_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s gladrv_logic -o $@ \
	  $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $(RTL) 2>build/rtl/iverilog.log \
	  || { cat build/rtl/iverilog.log; exit 1; }

# ---- logic as kit cells at transistor level, for the power bench ----
synth: build/synth/gladrv_logic.spice

build/synth/gladrv_logic.spice: $(RTL) flow/synth.tcl flow/netlist_spice.py
	@mkdir -p build/synth
	LIB=$(LIB_TT) TMPDIR=/tmp yosys -c flow/synth.tcl >build/synth/yosys.log 2>&1 \
	  || { tail -30 build/synth/yosys.log; exit 1; }
	$(PYTHON) flow/netlist_spice.py build/synth/gladrv_logic.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# ---- the main job: the whole circuit at typical; retain at every corner (outside CI: 20 to 30 CPU
# minutes a run at typical, longer at ff, 70 C) ----
sim: all
	signoff sim -j $(SIGNOFF_JOBS) benches/retain.toml retain --corner tt

retain: all
	@set -e; for c in tt ss ff sf fs; do signoff sim -j $(SIGNOFF_JOBS) benches/retain.toml retain --corner $$c; done

# ---- the project's own tests of its measurement code: retain's post script (pytest) and pm's
# loop-gain probe against a loop with a known answer (plain ngspice, no kit) ----
unit:
	$(PYTHON) -m pytest -q tests
	mkdir -p build && cd build && ngspice -b ../tests/cases/tian_probe.sp > tian_probe.log 2>&1 \
	  && grep -q '^tian_probe = pass' tian_probe.log || { cat tian_probe.log; exit 1; }

# ---- the check: build from source, own tests, then signoff run on each configuration ----
test: all unit
	@set -e; for c in $(SIGNOFF_CFGS); do echo "== signoff run $$c"; signoff run -j $(SIGNOFF_JOBS) $$c; done

# ---- the power bench (too long for CI: about 6 GB and an hour of CPU a corner with the logic as
# transistors): at the rows' corners, and at the other three; results are recorded in the README ----
power: all
	signoff sim -j 2 benches/power.toml power --corner tt
	signoff sim -j 2 benches/power.toml power --corner ff

power-corners: all
	@set -e; for c in ss sf fs; do signoff sim -j 1 benches/power.toml power --corner $$c; done

# ---- datasheet plots from a retain run (after make sim; needs matplotlib) ----
plots:
	$(PYTHON) docs/plots.py $(PLOT_RUN) docs "signoff sim retain, tt, inverse pattern, seed 1"

clean:
	rm -rf build
