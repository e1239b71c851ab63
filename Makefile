PYTHON ?= python3
CONFIG = signoff/guisca.toml
LOOP_TT = build/signoff/guisca.sim.loop/spec/loop/tt

.PHONY: tools test loop-tt signoff

# nothing is compiled yet; the benches need ngspice, its shared library and signoff
tools:
	command -v ngspice
	command -v signoff
	$(PYTHON) -c "import ctypes.util, sys; sys.exit(ctypes.util.find_library('ngspice') is None)"
	$(PYTHON) -c "import numpy"

test:
	$(PYTHON) -m unittest discover -s tests -v

loop-tt:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_TT)/lock_trace.txt doc/lock_tt.png --title "closed loop, schematic, tt (make loop-tt)"

signoff:
	signoff run $(CONFIG)
