#!/usr/bin/env bash
# Controller reset test in Icarus
set -uo pipefail

build=build/controller/reset
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$build"

# Synthesise the controller
echo "reset_test: synthesising the controller"
make --no-print-directory build/controller/ldo_controller.v > "$build/make.log" 2>&1 \
  || { tail -20 "$build/make.log"; echo "reset_test: synthesis failed"; exit 1; }

# Rename the netlist's module so that it elaborates beside the RTL
sed 's/^module ldo_controller(/module ldo_controller_netlist(/' build/controller/ldo_controller.v > "$build/netlist.v"
grep -q '^module ldo_controller_netlist(' "$build/netlist.v" \
  || { echo "reset_test: no ldo_controller module in the netlist"; exit 1; }

# Compile the RTL and the netlist on the kit's cell models
echo "reset_test: compiling with Icarus"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$build/run" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$build/netlist.v" \
  rtl/ldo_controller.sv tests/ctl/ldo_controller_reset_tb.sv > "$build/build.log" 2>&1 \
  || { tail -20 "$build/build.log"; echo "reset_test: compilation failed"; exit 1; }

# Run and check that it reached its figure
echo "reset_test: running"
vvp -n "$build/run" > "$build/run.log" 2>&1
status=$?
grep -v '\$finish called' "$build/run.log"
if [ $status -ne 0 ]; then
  echo "reset_test: vvp exited with status $status"
  exit 1
fi
if [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$build/run.log")" -ne 1 ]; then
  echo "reset_test: the run gave no single unknown_outputs figure"
  exit 1
fi
