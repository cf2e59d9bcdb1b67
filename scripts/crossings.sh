#!/usr/bin/env bash
# Block benches at the crossings of the specification's ranges
set -euo pipefail
out=build/crossings
config=$out/ldo_crossings.toml
longer="steady_10ps steady_low_rin"  # the longer steady runs, at ss_cold_low_rc alone
benches=${CROSSINGS_BENCHES:-comparator timer unit_bias steady $longer}
rm -rf "$out"
mkdir -p "$out"

# Type out two longer steady runs for ss_cold_low_rc, where a limit cycle can land near the
# comparator's trip point and one slow decision stretches its period; which runs do hangs on
# the time step, the source resistance and the starting voltage: the bench with a 10 ps largest
# step to 600 ns, and the bench to 600 ns with VIN through 0.1 Ohm and VOUT from 1.4 V
edit() {  # FILE SED-EXPRESSION EXPECTED-LINE: apply one edit and check that it took
  sed -i "$2" "$1"
  grep -qxF "$3" "$1" || { echo "crossings: $1 lacks '$3' after '$2'"; exit 1; }
}
cp benches/steady.sp "$out/steady_10ps.sp"
edit "$out/steady_10ps.sp" 's/^tran 20p 420n$/tran 10p 600n/' 'tran 10p 600n'
cp benches/harness.inc "$out/harness_low_rin.inc"
edit "$out/harness_low_rin.inc" 's/^rin vin_src VIN 0.5$/rin vin_src VIN 0.1/' 'rin vin_src VIN 0.1'
edit "$out/harness_low_rin.inc" 's/ through the 0.5 Ohm of the supply grid;/ through 0.1 Ohm;/' '* VIN comes from {vdd} through 0.1 Ohm; VREF from a'
cp benches/steady.sp "$out/steady_low_rin.sp"
edit "$out/steady_low_rin.sp" 's/^tran 20p 420n$/tran 20p 600n/' 'tran 20p 600n'
edit "$out/steady_low_rin.sp" "s|^.include benches/harness.inc$|.include $out/harness_low_rin.inc|" ".include $out/harness_low_rin.inc"
edit "$out/steady_low_rin.sp" 's/^.ic v(VOUT)=1.35$/.ic v(VOUT)=1.4/' '.ic v(VOUT)=1.4'
edit "$out/steady_low_rin.sp" 's/VOUT starts 50 mV below VREF\./VOUT starts at VREF./' '* The load starts at its final value; VOUT starts at VREF.'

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

# Add the two longer steady runs, run at ss_cold_low_rc alone, each with the steady bench's own
# measurement and a ripple row of its own
post=$(sed -n '/^name = "steady"$/,/^\[\[/s/^post = //p' signoff/ldo.toml)
[ -n "$post" ] || { echo "crossings: no post line for steady in signoff/ldo.toml"; exit 1; }
while IFS='|' read -r case about; do
  cat >> "$config" <<EOF

[[bench]]
name = "$case"
deck = "$out/$case.sp"
post = $post
minutes = 180

[[spec]]
name = "ripple_${case#steady_}"
figure = "$case.ripple_mv"
max = 20
unit = "mV"
at = {iload = "2m"}
about = "VOUT ripple peak to peak at a steady 2 mA, $about, from 200 to 600 ns"
corners = ["ss_cold_low_rc"]
reason = "the case is this crossing's limit cycle near the comparator's trip point"
EOF
done <<'CASES'
steady_10ps|10 ps largest step
steady_low_rin|VIN through 0.1 Ohm, VOUT from 1.4 V
CASES
signoff validate "$config"
corners=$(sed -n '/^\[\[corner\]\]$/{n;s/^name = "\(.*\)"$/\1/p}' "$config")

# Run a steady bench at 2 mA at one crossing, at that crossing's own temperature, since
# loop_period_hot would add a run at 125 C
steady_at() {  # BENCH CORNER LOG
  local temp
  temp=$(python3 scripts/corner_temp.py "$config" "$2") || return 1
  signoff sim "$config" "$1" --corner "$2" --samples 0 --at iload=2m --at "temp=$temp" \
    --out "$out/$1-$2" > "$3" 2>&1
}

# Run each bench once at every crossing and print its figures and rows
status=0
list=$(echo $corners | tr ' ' ',')
for bench in $benches; do
  if [ "$bench" = steady ]; then
    echo "crossings: $bench at $list"
    # The crossings run side by side
    pids=()
    for corner in $corners; do
      steady_at "$bench" "$corner" "$out/$bench-$corner.log" &
      pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for corner in $corners; do cat "$out/$bench-$corner.log"; done > "$out/$bench.log"
  elif [[ " $longer " == *" $bench "* ]]; then
    echo "crossings: $bench at ss_cold_low_rc alone"
    steady_at "$bench" ss_cold_low_rc "$out/$bench.log" || status=1
  else
    echo "crossings: $bench at $list"
    signoff sim "$config" "$bench" --corner "$list" --samples 0 > "$out/$bench.log" 2>&1 || status=1
  fi
  grep -E "^$bench |^row " "$out/$bench.log" || { tail -5 "$out/$bench.log"; status=1; }
done
exit $status
