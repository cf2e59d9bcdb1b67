#!/usr/bin/env bash
# Block benches at the crossings of the specification's ranges
set -euo pipefail
out=build/crossings
config=$out/ldo_crossings.toml
benches=${CROSSINGS_BENCHES:-comparator timer unit_bias steady}
rm -rf "$out"
mkdir -p "$out"

# Write the configuration: the project's own with the crossing corners added
cat > "$config" <<'EOF'
# Crossing corners for `make crossings`; written by scripts/crossings.sh.
include = "signoff/ldo.toml"
name = "ldo_crossings"

# Strong pass units at slow logic
[[corner]]
name = "ss_cold_1v98"
process = "ss"
vdd = 1.98
temp = -40

# Weak pass units at fast logic
[[corner]]
name = "ff_hot_1v62"
process = "ff"
vdd = 1.62
temp = 125

# Shortest RC guard against the slowest controller path
[[corner]]
name = "ss_cold_low_rc"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

# Longest RC guard and timeout at the fastest transistors
[[corner]]
name = "ff_hot_high_rc"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"

# Skewed NMOS and PMOS move the completion threshold against the balanced level
[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
EOF
signoff validate "$config"
corners=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$config" | grep -v '^ldo_crossings$')

# Run each bench once at every crossing and print its figures and rows
status=0
list=$(echo $corners | tr ' ' ',')
for bench in $benches; do
  echo "crossings: $bench at $list"
  if [ "$bench" = steady ]; then
    # Each crossing at its own temperature, since loop_period_hot would add
    # a run at 125 C to each; the crossings run side by side
    pids=()
    for corner in $corners; do
      temp=$(python3 scripts/corner_temp.py "$config" "$corner")
      signoff sim "$config" "$bench" --corner "$corner" --samples 0 --at iload=2m --at "temp=$temp" \
        --out "$out/$bench-$corner" > "$out/$bench-$corner.log" 2>&1 &
      pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for corner in $corners; do cat "$out/$bench-$corner.log"; done > "$out/$bench.log"
  else
    signoff sim "$config" "$bench" --corner "$list" --samples 0 > "$out/$bench.log" 2>&1 || status=1
  fi
  grep -E "^$bench |^row " "$out/$bench.log" || { tail -5 "$out/$bench.log"; status=1; }
done
exit $status
