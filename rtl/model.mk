# Real-number model runs

MODEL_BUILD := build/model
MODEL_SOURCES := rtl/ldo_controller.sv rtl/ldo_model.sv benches/model_bench.sv
PARAMS ?= tests/cases/model_tt.params

.PHONY: model-sim model-phase model-load-sweep ctl-bench

# Compile the model bench
# Icarus warns that the controller's latches are sensitive to whole
# vectors; that only re-evaluates them, so the warning is filtered.
$(MODEL_BUILD)/bench: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $(MODEL_SOURCES) > $(MODEL_BUILD)/build.log 2>&1 \
	  || { grep -v 'constant selects' $(MODEL_BUILD)/build.log; exit 1; }

# Run the load step and measure it as the transistor step
model-sim: $(MODEL_BUILD)/bench
	set -o pipefail; vvp -n $< +params=$(PARAMS) +table=$(MODEL_BUILD)/step.txt | grep -v "finish called"
	python3 benches/measure.py step --file $(MODEL_BUILD)/step.txt

# Move the step across one loop period (recorded in doc/model_records.md)
model-phase: $(MODEL_BUILD)/bench
	python3 benches/model_records.py phase --params $(PARAMS)

# Sweep the steady load (recorded in doc/model_records.md)
model-load-sweep: $(MODEL_BUILD)/bench
	python3 benches/model_records.py load-sweep --params $(PARAMS)

# Run the controller's closed-loop bench
ctl-bench:
	benches/ctl_bench.sh
