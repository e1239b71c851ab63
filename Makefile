PYTHON ?= python3
CONFIG = signoff/guisca.toml
LOOP_TT = build/signoff/guisca.sim.loop/spec/loop/tt

.PHONY: tools test lint synth reset-test loop-tt signoff

tools:
	command -v ngspice
	command -v signoff
	command -v iverilog
	command -v vvp
	command -v verilator
	command -v yosys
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

reset-test:
	tb/run_reset.sh

loop-tt:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_TT)/lock_trace.txt doc/lock_tt.png --title "closed loop, schematic, tt (make loop-tt)"

signoff:
	signoff run $(CONFIG)
