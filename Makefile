# gladrv build: netlists from xschem, the logic, its synthesis, the canary tile's layout, simulation and
# the sign-off check. `make test` builds everything from source and runs `signoff run` whole on each
# configuration in signoff/; only its last line SIGNOFF PASS is a sign-off.

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
KIT_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIB_TT       := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS        := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS    := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
# the drawn cells: their LVS netlists leave out what the schematic marks lvs_ignore (wire loads)
DRAWN        := canary_tile
LVS_NETS     := $(addprefix build/cells/lvs/,$(addsuffix .spice,$(DRAWN)))
RTL          := rtl/ctrl.sv rtl/memctl.sv rtl/gladrv_logic.sv
CONFIGS      := $(wildcard signoff/*.toml)
SIGNOFF_CFGS := $(filter-out %.limits.toml,$(CONFIGS))
# runs at once: a whole-circuit ngspice process with mismatch holds about 2.5 GB, and the retain and
# power benches run theirs one after the other; five at once stay within a 24 GB machine
SIGNOFF_JOBS ?= 5
# the retain run that `make plots` draws (after `make sim`)
PLOT_RUN     ?= build/signoff/retain.sim.retain/spec/retain/tt
UNIT_TESTS   := $(wildcard tests/*.test)

.PHONY: all netlist rtl synth sim retain retain-rows cg standby unit test plots clean

all: netlist rtl synth layout

include layout/Makefile.inc

# ---- leaf cells: xschem schematics to SPICE subcircuits; for a drawn cell also its LVS netlist, with
# the parts marked lvs_ignore=open (estimated wire loads, no devices) left out ----
netlist: $(CELL_NETS) $(LVS_NETS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ \
	  || { echo "netlist of $* is missing or cut short: $@"; rm -f $@; exit 1; }

build/cells/lvs/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/cells/lvs -N $*.spice $< >build/cells/lvs/$*.log 2>&1 || { cat build/cells/lvs/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ \
	  || { echo "LVS netlist of $* is missing or cut short: $@"; rm -f $@; exit 1; }

# ---- logic: compiled for ngspice's d_cosim (Icarus), with the kit's functional cell models ----
rtl: build/rtl/gladrv_logic.vvp

build/rtl/gladrv_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s gladrv_logic -o $@ \
	  $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $(RTL) 2>build/rtl/iverilog.log \
	  || { cat build/rtl/iverilog.log; exit 1; }

# ---- logic as kit cells at transistor level, for the power bench ----
synth: build/synth/gladrv_logic.spice

build/synth/gladrv_logic.spice: $(RTL) flow/synth.tcl flow/netlist_spice.tcl
	@mkdir -p build/synth
	LIB=$(LIB_TT) TMPDIR=/tmp yosys -c flow/synth.tcl >build/synth/yosys.log 2>&1 \
	  || { tail -30 build/synth/yosys.log; exit 1; }
	tclsh flow/netlist_spice.tcl build/synth/gladrv_logic.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# ---- the main job: the whole circuit at typical, outside CI (benches/retain.toml: its mismatch runs
# exceed CI's budget); once, with no mismatch, printing all it measures ----
sim: all
	signoff sim benches/retain.toml retain --corner tt --samples 0

# retain at every corner, no mismatch (outside CI, as all of retain; the rows need two samples a corner)
retain: all
	@set -e; for c in tt ss ff sf fs; do signoff sim benches/retain.toml retain --corner $$c --samples 0; done

# retain with the rows' mismatch samples (seeds 1 and 2) at every corner, both patterns at tt only (the
# inverse row is at tt; elsewhere --at pattern=0 keeps the sign-off tool from running it too): the
# twelve runs of the retain rows, about 17 CPU-minutes each (outside CI; their figures are recorded in
# the README with the run)
retain-rows: all
	signoff sim benches/retain.toml retain --corner tt
	@set -e; for c in ss ff sf fs; do signoff sim benches/retain.toml retain --corner $$c --at pattern=0; done

# the model's choice of c and G over the corners and seeds (docs/cg.md): the parameters that the model
# bench fitted in each run folder of CI's sign-off run (or of CG_RUNS), then the model at every c and G
CG_RUNS ?= $(wildcard build/signoff/gladrv/spec/model/*)
cg:
	@test -n "$(CG_RUNS)" || { echo "make cg: no model bench runs (run make test, or set CG_RUNS)"; exit 1; }
	@mkdir -p build/cg
	tclsh model/cg.tcl collect build/cg/params.tsv $(CG_RUNS)
	tclsh model/cg.tcl table build/cg/params.tsv docs/cg.md

# the standby bench (review L2): five strobe periods at every corner, outside CI (its figures are
# recorded in the canary datasheet)
standby: all
	@set -e; for c in tt ss ff sf fs; do signoff sim benches/standby.toml standby --corner $$c; done

# ---- the project's own tests of its measurement code (tcltest), and pm's loop-gain probe against a
# loop with a known answer (plain ngspice, no kit) ----
unit:
	tclsh tests/all.tcl $(UNIT_TESTS)
	mkdir -p build && cd build && ngspice -b ../tests/cases/tian_probe.sp > tian_probe.log 2>&1 \
	  && grep -q '^tian_probe = pass' tian_probe.log || { cat tian_probe.log; exit 1; }

# ---- the check: build from source, own tests, then signoff run on each configuration ----
test: all unit
	@set -e; for c in $(SIGNOFF_CFGS); do echo "== signoff run $$c"; signoff run -j $(SIGNOFF_JOBS) $$c; done

# ---- the datasheet's rail plot from the typical retain run of `make sim` (gnuplot) ----
plots:
	tclsh docs/retain_plot.tcl $(PLOT_RUN) docs/retain_rail.png \
	  "retain, signoff sim benches/retain.toml, tt, no mismatch, checkerboard (schematic, tile extracted)"

clean:
	rm -rf build
