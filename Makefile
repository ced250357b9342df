# Quadrature clock PLL

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all venv lock vco behavioural swaps profile test pytest signoff clean

all: lock

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/ready

# Closed loop on transistors, with its plot
lock: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)
ifeq ($(CORNER),tt)
	cp build/signoff/pll.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png
endif

# Oscillator tuning, with its plot
vco: venv
	signoff sim $(CONFIG) vco --corner $(CORNER)
ifeq ($(CORNER),tt)
	cp build/signoff/pll.sim.vco/spec/vco/tt/vco_tuning.png doc/vco_tuning.png
endif

# Behavioural loop and the linear loop around the filter
behavioural: venv
	signoff sim $(CONFIG) behav_loop --corner $(CORNER)
	signoff sim $(CONFIG) loop_ac --corner $(CORNER)

# Blocks swapped into the behavioural loop one group at a time
swaps: venv
	signoff sim benches/swaps.toml swap_detector --corner $(CORNER)
	signoff sim benches/swaps.toml swap_feedback --corner $(CORNER)
	signoff sim benches/swaps.toml swap_oscillator --corner $(CORNER)

# 200 ns of the loop deck with every block and without the monitor, ladder and comp, side by side
profile: venv
	signoff sim $(CONFIG) profile --corner $(CORNER)

# Unit tests, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/runs
