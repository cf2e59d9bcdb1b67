# imara-rail build and checks

SHELL := /bin/bash
export TMPDIR := /tmp

# The included makefiles define targets of their own, so name the main job
.DEFAULT_GOAL := all

include rtl/controller.mk
include rtl/model.mk

PYTHON_EXE ?= python3

.PHONY: all cells main test measure-test datasheet ctl-flow kp-sweep ss-cells-step timeout-sweep crossings layout layout-check layout-plot clean

all: main

# Regenerate the typed-out netlists and check them against the committed ones
cells:
	mkdir -p build/cells
	python3 scripts/cout_gen.py build/cells/cout.sp
	python3 scripts/driver_row_gen.py build/cells/driver_row.sp
	diff -u cells/cout.sp build/cells/cout.sp
	diff -u cells/driver_row.sp build/cells/driver_row.sp

# Run the whole circuit at tt, at tt's own temperature (loop_period_hot
# would add a run at 125 C)
main: cells controller layout
	signoff sim signoff/ldo.toml steady --corner tt --at iload=2m \
	  --at temp=$$(python3 scripts/corner_temp.py signoff/ldo.limits.toml tt) --samples 0

# Test the project's own measurement code
measure-test:
	python3 tests/test_measure.py
	python3 tests/test_timeout_sweep.py
	python3 tests/test_ctl_flow.py
	python3 tests/test_model.py
	python3 tests/test_datasheet.py
	$(PYTHON_EXE) tests/test_implant_enclosure.py

# Build everything, run the own tests, then sign off every configuration
SIGNOFF_CONFIGS := signoff/comparator.toml signoff/timer.toml signoff/ldo.toml

test: cells controller layout layout-check controller-test controller-equivalence controller-cosim-check measure-test
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Run the controller through the OpenROAD flow and time it at both corners
ctl-flow:
	scripts/ctl_flow.sh

# Sweep the proportional path (recorded in doc/attempts.md, not in CI)
kp-sweep: cells controller layout
	scripts/kp_sweep.sh

# Step the load at ss_cold with the controller as cell transistors (not in CI)
ss-cells-step: cells controller
	scripts/ss_cells_step.sh

# Step a decision across the timer's timeout at three corners (not in CI)
timeout-sweep: controller layout
	python3 tests/test_timeout_sweep.py
	scripts/timeout_sweep.sh

# Draw every laid-out block into build/layout (never committed)
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator.gds
	$(PYTHON_EXE) layout/timer.py build/layout/timer.gds

# The kit's implant enclosure of diffusion and tap (n/psd.5a and 5b), which
# the kit's KLayout deck does not check, on every laid-out block
layout-check: layout
	$(PYTHON_EXE) scripts/implant_enclosure.py build/layout/comparator.gds build/layout/timer.gds

# Write the datasheet's results and plots from a finished signoff run (not in CI)
RUN ?= build/signoff/ldo
RUN_NAME ?=
datasheet:
	@test -n "$(RUN_NAME)" || { echo 'make datasheet needs RUN_NAME="..." naming the run'; exit 1; }
	$(PYTHON_EXE) scripts/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)"

# Plot the drawn blocks for the documentation (not in CI)
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds doc/plots/comparator_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/timer.gds doc/plots/timer_layout.png

# Run the block benches and steady at 2 mA at the crossing corners (not in CI)
crossings: cells controller layout
	scripts/crossings.sh

clean:
	rm -rf build spec
