# Quadrature clock PLL

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/pll.toml
CONFIGS := signoff/pll.toml signoff/qdiv.toml
CORNER ?= tt

.PHONY: all venv layout layout-png lock vco noise behavioural swaps logic flow profile crossings test pytest signoff clean

all: lock

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/ready

# Drawn divider: build/layout/qdiv.gds, which signoff reads but does not build, and its
# extracted netlist with parallel devices merged, which the benches of signoff/pll.toml simulate
layout: venv
	$(PYTHON) layout/qdiv.py
	signoff extract signoff/qdiv.toml qdiv
	$(PYTHON) layout/merge_devices.py build/extracted/qdiv.spice build/layout/qdiv.spice

# The same, with its picture in doc/
layout-png: venv
	$(PYTHON) layout/qdiv.py --png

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

# Jitter estimate at tt, with its plot of phase noise by source
noise: venv
	signoff sim $(CONFIG) noise --corner tt
	cp build/signoff/pll.sim.noise/spec/noise/tt/phase_noise.png doc/phase_noise.png

# Behavioural loop and the linear loop around the filter
behavioural: venv
	signoff sim $(CONFIG) behav_loop --corner $(CORNER)
	signoff sim $(CONFIG) loop_ac --corner $(CORNER)

# Blocks swapped into the behavioural loop one group at a time
swaps: venv
	signoff sim benches/swaps.toml swap_detector --corner $(CORNER)
	signoff sim benches/swaps.toml swap_feedback --corner $(CORNER)
	signoff sim benches/swaps.toml swap_oscillator --corner $(CORNER)

# Logic: reset test in Icarus and the cocotb bench around the loop model
logic: venv
	signoff sim $(CONFIG) logic --corner tt

# Logic through the stock OpenROAD flow, work files in build/flow
flow:
	flow/run.sh

# 200 ns of the loop deck with every block and without the monitor, ladder and comp, side by side
profile: venv
	signoff sim $(CONFIG) profile --corner $(CORNER)

# Each block's shortest bench at the range crossings, into doc/crossings.md (outside CI)
crossings: venv layout
	$(PYTHON) benches/crossings.py

# Unit tests, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v

# Run every configuration whole, and fail if any of them fails
signoff: venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build/signoff build/runs
