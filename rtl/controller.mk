# Loop controller build, timing and cosimulation

CONTROLLER_BUILD := build/controller
CONTROLLER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONTROLLER_SPICE_KIT := $(CONTROLLER_KIT)/spice/sky130_fd_sc_hd.spice
CONTROLLER_LIB = $(CONTROLLER_KIT)/lib/sky130_fd_sc_hd__$(1).lib
CONTROLLER_CORNERS := tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95 ss_n40C_1v76 ff_100C_1v65
CONTROLLER_RTL := rtl/ldo_controller.sv
CONTROLLER_STA := $(foreach c,$(CONTROLLER_CORNERS),$(CONTROLLER_BUILD)/sta_$(c).txt)
CONTROLLER_FLOW := $(CONTROLLER_BUILD)/flow
CONTROLLER_FLOW_RESULTS := $(CONTROLLER_FLOW)/results/sky130hd/ldo_controller/base
CONTROLLER_FLOW_SOURCES := $(CONTROLLER_RTL) $(wildcard rtl/flow/*) scripts/ctl_flow.sh scripts/ctl_flow_report.py
CONTROLLER_ROUTED := $(CONTROLLER_BUILD)/ldo_controller_routed

.PHONY: controller controller-sta controller-cosim-check controller-test controller-equivalence controller-reset cosim-smoke cells-smoke

# Route the controller, time it and write its cell netlist
controller: $(CONTROLLER_BUILD)/ldo_controller_cells.sp $(CONTROLLER_BUILD)/ldo_controller_cosim.so controller-sta

# Synthesise to kit cells for the logic checks
$(CONTROLLER_BUILD)/ldo_controller.v $(CONTROLLER_BUILD)/ldo_controller.json &: $(CONTROLLER_RTL) rtl/controller_synth.tcl
	mkdir -p $(CONTROLLER_BUILD)
	TMPDIR=/tmp CONTROLLER_LIBERTY=$(call CONTROLLER_LIB,tt_025C_1v80) CONTROLLER_OUT=$(CONTROLLER_BUILD) \
	  yosys -q -l $(CONTROLLER_BUILD)/yosys.log -c rtl/controller_synth.tcl

# Run the OpenROAD flow once and keep the routed netlist, layout and parasitics
$(CONTROLLER_ROUTED).v $(CONTROLLER_ROUTED).spef $(CONTROLLER_ROUTED).def &: $(CONTROLLER_FLOW_SOURCES)
	mkdir -p $(CONTROLLER_BUILD)
	CTL_FLOW_WORK=$(CONTROLLER_FLOW) scripts/ctl_flow.sh > $(CONTROLLER_BUILD)/flow.log 2>&1 \
	  || { tail -20 $(CONTROLLER_BUILD)/flow.log; exit 1; }
	grep -E '^ctl_flow: flow took|^[a-z_]+ = ' $(CONTROLLER_BUILD)/flow.log
	cp $(CONTROLLER_FLOW_RESULTS)/6_final.v $(CONTROLLER_ROUTED).v
	cp $(CONTROLLER_FLOW_RESULTS)/6_final.spef $(CONTROLLER_ROUTED).spef
	cp $(CONTROLLER_FLOW_RESULTS)/6_final.def $(CONTROLLER_ROUTED).def

# Read the routed netlist into yosys JSON for the netlist writers
$(CONTROLLER_ROUTED).json: $(CONTROLLER_ROUTED).v
	TMPDIR=/tmp yosys -q -l $(CONTROLLER_BUILD)/routed_json.log \
	  -p 'read_liberty -lib $(call CONTROLLER_LIB,tt_025C_1v80); read_verilog $<; hierarchy -check -top ldo_controller; write_json $@'

$(CONTROLLER_BUILD)/ldo_controller_cells.sp: $(CONTROLLER_ROUTED).json $(CONTROLLER_ROUTED).spef $(CONTROLLER_ROUTED).def rtl/controller_spice.py
	python3 rtl/controller_spice.py $(CONTROLLER_ROUTED).json $(CONTROLLER_ROUTED).spef $(CONTROLLER_ROUTED).def \
	  $(CONTROLLER_SPICE_KIT) $@

# Build the Verilator library for d_cosim
# vlnggen names its output after a .v argument; with .sv sources it writes
# ".so" and "_obj_dir", so the library is renamed and checked here.
$(CONTROLLER_BUILD)/ldo_controller_cosim.so: $(CONTROLLER_RTL) rtl/ldo_controller_cosim.sv
	mkdir -p $(CONTROLLER_BUILD)
	rm -rf $(CONTROLLER_BUILD)/.so $(CONTROLLER_BUILD)/_obj_dir $@
	cd $(CONTROLLER_BUILD) && ngspice -- vlnggen --top-module ldo_controller_cosim \
	  ../../rtl/ldo_controller.sv ../../rtl/ldo_controller_cosim.sv > vlnggen.log 2>&1
	test -s $(CONTROLLER_BUILD)/.so || { tail -20 $(CONTROLLER_BUILD)/vlnggen.log; exit 1; }
	mv $(CONTROLLER_BUILD)/.so $@

# Time the routed netlist at each Liberty corner
controller-sta: $(CONTROLLER_STA) $(CONTROLLER_BUILD)/controller_cosim.inc

$(CONTROLLER_BUILD)/sta_%.txt: $(CONTROLLER_ROUTED).v $(CONTROLLER_ROUTED).spef rtl/controller_sta.tcl rtl/controller_buffer.v
	CONTROLLER_LIBERTY=$(call CONTROLLER_LIB,$*) CONTROLLER_NETLIST=$(CONTROLLER_ROUTED).v \
	  CONTROLLER_SPEF=$(CONTROLLER_ROUTED).spef CONTROLLER_BUFFER=rtl/controller_buffer.v \
	  sta -no_splash -exit rtl/controller_sta.tcl > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	! grep -qE '^(Error|Warning)' $@.tmp || { grep -E '^(Error|Warning)' $@.tmp; exit 1; }
	python3 rtl/controller_cosim.py --check $@.tmp
	mv $@.tmp $@

$(CONTROLLER_BUILD)/controller_cosim.inc: $(CONTROLLER_STA) $(CONTROLLER_ROUTED).json $(CONTROLLER_ROUTED).spef rtl/controller_cosim.py rtl/controller_spice.py
	python3 rtl/controller_cosim.py $(CONTROLLER_ROUTED).json $(CONTROLLER_ROUTED).spef $(CONTROLLER_SPICE_KIT) \
	  $(call CONTROLLER_LIB,tt_025C_1v80) $(CONTROLLER_BUILD)/sta_tt_025C_1v80.txt \
	  $(CONTROLLER_BUILD)/sta_ss_n40C_1v60.txt $(CONTROLLER_BUILD)/sta_ff_100C_1v95.txt $@

# Check the committed wrapper against a fresh run
controller-cosim-check: $(CONTROLLER_BUILD)/controller_cosim.inc
	diff -u rtl/controller_cosim.inc $<

# Run the self-checking bench
controller-test: $(CONTROLLER_RTL) tests/ctl/ldo_controller_tb.sv tests/ctl/check.svh
	mkdir -p $(CONTROLLER_BUILD)/tb
	verilator --binary --timing -Itests/ctl --top-module ldo_controller_tb -Mdir $(CONTROLLER_BUILD)/tb -o ldo_controller_tb \
	  $(CONTROLLER_RTL) tests/ctl/ldo_controller_tb.sv > $(CONTROLLER_BUILD)/tb/build.log 2>&1 \
	  || { tail -20 $(CONTROLLER_BUILD)/tb/build.log; exit 1; }
	$(CONTROLLER_BUILD)/tb/ldo_controller_tb > $(CONTROLLER_BUILD)/tb/run.log; status=$$?; \
	  grep FAIL $(CONTROLLER_BUILD)/tb/run.log; tail -1 $(CONTROLLER_BUILD)/tb/run.log; \
	  test $$status -eq 0 && tail -1 $(CONTROLLER_BUILD)/tb/run.log | grep -qE '^[1-9][0-9]* passed, 0 failed$$'

# Compare the RTL with the synthesised and the routed netlists on the kit's cell models
# Each netlist's module is renamed so that it elaborates beside the RTL; the
# routed one is first split into bit ports like the synthesised one.
CONTROLLER_VERILOG_KIT := $(CONTROLLER_KIT)/verilog
CONTROLLER_EQUIVALENCE := $(CONTROLLER_BUILD)/equivalence

$(CONTROLLER_ROUTED)_bits.v: $(CONTROLLER_ROUTED).v
	TMPDIR=/tmp yosys -q -l $(CONTROLLER_BUILD)/routed_bits.log \
	  -p 'read_liberty -lib $(call CONTROLLER_LIB,tt_025C_1v80); read_verilog $<; hierarchy -check -top ldo_controller; splitnets -ports; write_verilog -noattr -noexpr $@'

controller-equivalence: $(CONTROLLER_BUILD)/ldo_controller.v $(CONTROLLER_ROUTED)_bits.v $(CONTROLLER_RTL) \
  tests/ctl/ldo_controller_equivalence_tb.sv tests/ctl/check.svh
	for netlist in $(CONTROLLER_BUILD)/ldo_controller.v $(CONTROLLER_ROUTED)_bits.v; do \
	  name=$$(basename $$netlist .v); out=$(CONTROLLER_EQUIVALENCE)/$$name; mkdir -p $$out; \
	  sed 's/^module ldo_controller(/module ldo_controller_netlist(/' $$netlist > $$out/netlist.v; \
	  grep -q '^module ldo_controller_netlist(' $$out/netlist.v || { echo "no ldo_controller module in $$netlist"; exit 1; }; \
	  iverilog -g2012 -Itests/ctl -DFUNCTIONAL -DUNIT_DELAY=#0 -o $$out/run \
	    $(CONTROLLER_VERILOG_KIT)/primitives.v $(CONTROLLER_VERILOG_KIT)/sky130_fd_sc_hd.v \
	    $$out/netlist.v $(CONTROLLER_RTL) tests/ctl/ldo_controller_equivalence_tb.sv \
	    > $$out/build.log 2>&1 || { tail -20 $$out/build.log; exit 1; }; \
	  vvp -n $$out/run > $$out/run.log; status=$$?; \
	  echo "$$name:"; grep -E '^FAIL|^[0-9]+ passed' $$out/run.log; \
	  test $$status -eq 0 && grep -qE '^[1-9][0-9]* passed, 0 failed$$' $$out/run.log || exit 1; \
	done

# Reset the RTL and the netlist from unknown states in Icarus
controller-reset:
	tests/ctl/reset_test.sh

# Run the cosimulation smoke deck at tt
cosim-smoke: controller-cosim-check $(CONTROLLER_BUILD)/ldo_controller_cosim.so tests/ctl/cosim_smoke.sp
	sed 's#$$ROOT#$(CURDIR)#' rtl/controller_cosim.inc > $(CONTROLLER_BUILD)/controller_cosim_run.inc
	ngspice -b tests/ctl/cosim_smoke.sp > $(CONTROLLER_BUILD)/cosim_smoke.log 2>&1; status=$$?; \
	  grep -E '^(code_|climb|fall|clock_to_therm)' $(CONTROLLER_BUILD)/cosim_smoke.log | grep ' = '; \
	  tail -3 $(CONTROLLER_BUILD)/cosim_smoke.log; \
	  test $$status -eq 0 && grep -q '^cosim_smoke PASS' $(CONTROLLER_BUILD)/cosim_smoke.log

# Run the kit-cell netlist at tt: climb, limit cycle, every THERM checked
cells-smoke: $(CONTROLLER_BUILD)/ldo_controller_cells.sp tests/ctl/cells_smoke.sp
	ngspice -b tests/ctl/cells_smoke.sp > $(CONTROLLER_BUILD)/cells_smoke.log 2>&1; status=$$?; \
	  grep -E '^cells_smoke: |^(ictl_ua|idrive_ua|checked|misses) = ' $(CONTROLLER_BUILD)/cells_smoke.log; \
	  tail -3 $(CONTROLLER_BUILD)/cells_smoke.log; \
	  test $$status -eq 0 && grep -q '^cells_smoke PASS' $(CONTROLLER_BUILD)/cells_smoke.log
