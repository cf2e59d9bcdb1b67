#!/usr/bin/env bash
# Load step at ss_cold with the controller as cell transistors
set -euo pipefail
out=build/ss_cells_step
mkdir -p "$out"

# Write the deck: the step bench with the kit models at ss_cold and the cell netlist
{
  echo "* Load step at ss_cold, controller as cell transistors"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss"
  echo ".temp -40"
  echo ".param vdd=1.62"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".include build/controller/ldo_controller_cells.sp"
  sed -e '1d' \
      -e 's#^\.include rtl/controller_cosim.inc#* controller as cell transistors below#' \
      -e 's#^\(xctl .*\) controller_cosim$#\1 ldo_controller_cells#' \
      -e 's#^wrdata step.txt#wrdata '"$out"'/step.txt#' \
      benches/step.sp
} > "$out/step_cells.sp"
grep -q ldo_controller_cells "$out/step_cells.sp" || { echo "ss_cells_step: controller line not replaced"; exit 1; }

# Run it and measure
echo "ss_cells_step: running $out/step_cells.sp"
ngspice -b "$out/step_cells.sp" > "$out/run.log" 2>&1 || { tail -20 "$out/run.log"; exit 1; }
python3 benches/measure.py step --file "$out/step.txt"
