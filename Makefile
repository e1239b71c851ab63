PYTHON ?= python3
CONFIG = signoff/guisca.toml
LOOP_TT = build/signoff/guisca.sim.loop/spec/loop/tt

.PHONY: tools test lint synth flow reset-test loop-tt jitter-plot supply crossings signoff layout layout-plot

tools:
	command -v ngspice
	command -v signoff
	command -v iverilog
	command -v vvp
	command -v verilator
	command -v yosys
	command -v magic
	command -v netgen
	command -v openroad
	test -f $(FLOW_HOME)/Makefile
	$(PYTHON) -c "import ctypes.util, sys; sys.exit(ctypes.util.find_library('ngspice') is None)"
	$(PYTHON) -c "import numpy"

test: lint synth reset-test
	$(PYTHON) -m unittest discover -s tests -v

lint:
	verilator --lint-only -Wall rtl/guisca_ctrl.sv

# yosys's abc hangs with a long TMPDIR or a dumb terminal
synth:
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/guisca_ctrl.log -p 'read_slang rtl/guisca_ctrl.sv; synth -top guisca_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$_DLATCHSR*; tee -o build/synth/guisca_ctrl.stat stat'
	cat build/synth/guisca_ctrl.stat

flow:
	$(PYTHON) flow/flow.py

reset-test:
	tb/run_reset.sh

loop-tt:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_TT)/start_trace.txt doc/lock_tt.png --title "from 300 ps short, then a 50 ps period step, tt (make loop-tt)"

JITTER = build/jitter/spec/model

jitter-plot:
	signoff sim $(CONFIG) model --corner tt,ss_hot,ff_cold -j 3 --out build/jitter
	$(PYTHON) benches/plot_jitter.py doc/jitter_sources.png tt=$(JITTER)/tt ss_hot=$(JITTER)/ss_hot ff_cold=$(JITTER)/ff_cold --title "random-jitter estimate from the model bench (make jitter-plot)"

# supply sensitivity for the datasheet, outside CI
SUPPLY_TT = build/supply/spec/supply/tt

supply:
	signoff sim sweeps/datasheet.toml supply --corner tt --out build/supply
	grep -E '^(locked|static_phase_ps|power_mw|step_trend_ps|held_error_ps|supply_[a-z_]+|settled_[a-z_]+|cpu_min) = ' $(SUPPLY_TT)/command.log

# block benches at the crossings of the specification's ranges, outside CI, and the offset and
# loop benches at the two crossings where the lock point moves furthest (nominal, no mismatch)
CROSSINGS = ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
CROSSING_BENCHES = line linebias pump pump_window pfd sampler divider retime combiner
LOCK_CROSSINGS = ss_cold,ff_hot_low
LOCK_CROSSING_BENCHES = offset loop

crossings:
	mkdir -p build/crossings
	rm -f build/crossings/status.log
	failed=0; \
	run() { \
	  signoff sim sweeps/crossings.toml $$1 --corner $$2 $$3 -j 2 > build/crossings/$$1.log 2>&1; \
	  status=$$?; \
	  echo "$$1: exit $$status" >> build/crossings/status.log; \
	  [ $$status -eq 0 ] || failed=1; \
	}; \
	for bench in $(CROSSING_BENCHES); do run $$bench $(CROSSINGS); done; \
	for bench in $(LOCK_CROSSING_BENCHES); do run $$bench $(LOCK_CROSSINGS) "--samples 0"; done; \
	cat build/crossings/status.log; \
	exit $$failed

signoff:
	signoff run $(CONFIG)

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the script writes the gds last, so a gds means it ran to the end
layout:
	rm -f build/layout/edge_combiner.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/edge_combiner.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/edge_combiner.gds || (cat build/layout/magic.log; exit 1)

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/edge_combiner.gds doc/edge_combiner_layout.png
