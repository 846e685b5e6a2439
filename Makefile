# =============================================================================
# Makefile      Imatra-Lock netlists, logic and runs
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard analog/*/*.sch)
NETLISTS   := $(addprefix build/netlist/,$(notdir $(SCHEMATICS:.sch=.spice)))
RTL        := $(wildcard rtl/*.sv)

vpath %.sch $(sort $(dir $(SCHEMATICS)))

.PHONY: all netlist logic lock lock-freq tuning check test clean

all: netlist logic

# -----------------------------------------------------------------------------
# Leaf-cell netlists from xschem
# -----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: %.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

$(HOME)/.xschem:
	mkdir -p $@

# -----------------------------------------------------------------------------
# Logic for d_cosim (Icarus)
# -----------------------------------------------------------------------------

logic: build/logic/imatra_logic.vvp

build/logic/imatra_logic.vvp: $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s imatra_logic $(RTL)

LOGIC_BENCHES := tdc_decode pi_filter lock_detect reset imatra_logic

.PHONY: logic-test logic-reset

# Icarus unit benches, then the d_cosim smoke run on kit cells
logic-test: build/logic/imatra_logic.vvp
	@for bench in $(LOGIC_BENCHES); do \
	  iverilog -g2012 -I tb -o build/logic/tb_$$bench.vvp -s tb_$$bench $(RTL) tb/tb_$$bench.sv || exit 1; \
	  vvp -n build/logic/tb_$$bench.vvp > build/logic/tb_$$bench.log; \
	  echo "tb_$$bench: $$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/logic/tb_$$bench.log)"; \
	  grep -qE '^[1-9][0-9]* passed, 0 failed$$' build/logic/tb_$$bench.log || exit 1; \
	done
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/logic/
	@cd build/logic && { PDK=ihp-sg13g2 ngspice -b ../../tests/dcosim/dcosim_smoke.sp > dcosim_smoke.log 2>&1; \
	  status=$$?; grep -E '^[a-z_]+ = ' dcosim_smoke.log; exit $$status; }

# reset test alone, for the logic bench of the sign-off
logic-reset: build/logic/imatra_logic.vvp
	@iverilog -g2012 -I tb -o build/logic/tb_reset.vvp -s tb_reset $(RTL) tb/tb_reset.sv
	@vvp -n build/logic/tb_reset.vvp > build/logic/tb_reset.log
	@grep -E '^reset_unknown = [0-9]+$$' build/logic/tb_reset.log

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# typical-corner lock of the whole transistor loop, with its plot
# signoff keeps a command's stderr in its log, so the bench's progress lines
# are echoed from there. The plot is drawn from the run folder whatever the
# rows say, and the target then returns signoff's own status.
LOCK_RUN := build/signoff/imatra.sim.loop_phase/spec/loop_phase/typ

lock: all
	@signoff sim signoff/imatra.toml loop_phase --corner typ > build/lock_sim.log 2>&1 & pid=$$!; \
	  shown=""; while kill -0 $$pid 2>/dev/null; do sleep 20; \
	    line=$$(tail -n 1 $(LOCK_RUN)/command.log 2>/dev/null); \
	    if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "$$line"; shown="$$line"; fi; done; \
	  wait $$pid; status=$$?; cat build/lock_sim.log; \
	  python3 bench/loop/plot_lock.py $(LOCK_RUN) --out doc/plots/lock_typical.png || status=1; \
	  exit $$status

# typical-corner frequency step of the whole transistor loop, with its plot
LOCK_FREQ_RUN := build/signoff/imatra.sim.loop_freq/spec/loop_freq/typ

lock-freq: all
	@signoff sim signoff/imatra.toml loop_freq --corner typ > build/lock_freq_sim.log 2>&1 & pid=$$!; \
	  shown=""; while kill -0 $$pid 2>/dev/null; do sleep 20; \
	    line=$$(tail -n 1 $(LOCK_FREQ_RUN)/command.log 2>/dev/null); \
	    if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "$$line"; shown="$$line"; fi; done; \
	  wait $$pid; status=$$?; cat build/lock_freq_sim.log; \
	  python3 bench/loop/plot_lock.py $(LOCK_FREQ_RUN) --out doc/plots/lock_freq_typical.png \
	    --title "Whole transistor loop, typical corner, fine frequency step" || status=1; \
	  exit $$status

# DCO tuning sweep at the typical corner, with its plot (about 15 minutes)
tuning: netlist
	mkdir -p build/tuning
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/tuning/
	{ for lib in cornerMOSlv.lib:mos_tt cornerMOShv.lib:mos_tt cornerRES.lib:res_typ \
	             cornerCAP.lib:cap_typ cornerHBT.lib:hbt_typ; do \
	    echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/$${lib%%:*} $${lib##*:}"; done; \
	  echo ".option method=trap reltol=1e-4"; echo ".temp 27"; echo ".param vdd=1.2"; \
	  echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  for cell in $(NETLISTS); do echo ".include ../../$$cell"; done; } > build/tuning/header.spice
	cd build/tuning && ngspice -b ../../bench/dco/dco_sweep.sp > sweep.log 2>&1
	python3 bench/dco/plot_tuning.py build/tuning/sweep.log --out doc/plots/dco_tuning_typical.png

# own tests of the measurement code and the logic
test: logic-test
	tclsh tests/loop/loop_measure.test.tcl
	tclsh tests/loop/loop_freq.test.tcl
	tclsh tests/loop/loop_preset.test.tcl
	tclsh tests/loop/settle_fit.test.tcl
	tclsh tests/loop/lock10_measure.test.tcl
	tclsh tests/loop/loop_start.test.tcl
	tclsh tests/loop/logic_wiring.test.tcl
	tclsh tests/model_bench/measure.test.tcl
	tclsh tests/tdc_transitions.tcl
	tclsh tests/tdc_dnl.tcl
	python3 -m unittest discover -s tests/model

# the check that CI runs
check: all
	signoff run signoff/imatra.toml

clean:
	rm -rf build
