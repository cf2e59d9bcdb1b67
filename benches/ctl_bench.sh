#!/usr/bin/env bash
# Controller bench around the LDO model
#
# Prints every check and "failures = N". Exits non-zero only when the bench
# cannot run: a failed check is a figure, not a crash.

set -u
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/ctl_bench}"
mkdir -p "$work"
params=tests/cases/model_tt.params
misses=0

# Build the model bench and the controller bench
echo "ctl_bench: building with $(iverilog -V 2>&1 | head -1)"
for target in model:benches/model_bench.sv bench:tests/ctl/ldo_model_tb.sv; do
  name="${target%%:*}"
  if ! iverilog -g2012 -Itests/ctl -o "$work/$name" rtl/ldo_controller.sv rtl/ldo_model.sv "${target#*:}" \
       > "$work/$name.build.log" 2>&1; then
    grep -v 'constant selects' "$work/$name.build.log" | tail -20
    echo "ctl_bench: error: $name does not build" >&2
    exit 1
  fi
done

# Refuse broken parameter files
refuse() {
  local file="$1" expected="$2"
  echo "ctl_bench: model on $file"
  if vvp -n "$work/model" +params="$file" > "$work/refuse.log" 2>&1; then
    echo "FAIL model accepts $file"
    misses=$((misses + 1))
  elif ! grep -qF "$expected" "$work/refuse.log"; then
    echo "FAIL model refuses $file without saying: $expected"
    tail -3 "$work/refuse.log"
    misses=$((misses + 1))
  else
    echo "PASS model refuses $file: $expected"
  fi
}
refuse tests/cases/model_missing.params "has no parameter 'c_out_pf'"
refuse tests/cases/model_garbled.params "'2OO' is not a number"
refuse tests/cases/model_no_equals.params "is not 'name = value': kp 6"
refuse tests/cases/model_order.params "t_ctl_ns, t_mid_ns and t_guard_ns must rise in that order"
refuse tests/cases/no_such.params "cannot open parameter file"

# Run the closed loop
echo "ctl_bench: controller and model on $params"
vvp -n "$work/bench" +params="$params" > "$work/bench.log" 2>&1
status=$?
grep -vE '^failures = |\$finish called' "$work/bench.log"
bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/bench.log" | tail -1)
if [ $status -ne 0 ] || [ -z "$bench_failures" ]; then
  echo "ctl_bench: error: the closed-loop run ended with status $status and no failure count" >&2
  exit 1
fi

echo "failures = $((bench_failures + misses))"
