#!/usr/bin/env bash
# Timeout sweep at the three corners, on the drawn timer
set -euo pipefail
out=build/timeout_sweep
config=$out/ldo_timeout.toml
corners=${TIMEOUT_CORNERS:-tt,ss_cold,ff_hot}
rm -rf "$out"
mkdir -p "$out"

# Write the configuration: the project's own with the sweep as a command bench
cat > "$config" <<'TOML'
# Timeout sweep for `make timeout-sweep`; written by scripts/timeout_sweep.sh.
include = "signoff/ldo.toml"
name = "ldo_timeout"

[[bench]]
name = "timeout_sweep"
command = "python3 benches/timeout_sweep.py --out $SIGNOFF_DIR/sweep"
cell = ["timer"]
# Each corner runs 31 steps of the loop in series
minutes = 120
TOML
signoff validate "$config"

# Run the sweep at each corner and print its figures
echo "timeout_sweep: sweeping at $corners"
status=0
signoff sim "$config" timeout_sweep --corner "$corners" --samples 0 > "$out/timeout_sweep.log" 2>&1 || status=1
grep -E "^timeout_sweep " "$out/timeout_sweep.log" || { tail -5 "$out/timeout_sweep.log"; status=1; }
exit $status
