#!/usr/bin/env bash
# Proportional-path sweep
set -euo pipefail
root=$(pwd)
corner=${KP_CORNER:-tt}
load=${KP_LOAD:-2m}
bench=${KP_BENCH:-steady}
out=build/kp_sweep_${bench}_${corner}
rm -rf "$out"
mkdir -p "$out"

# Four to seven units by default: with one to three the limit cycle is too slow
# for steady's ten whole cycles (doc/attempts.md)
counts=${KP_COUNTS:-4 5 6 7}
temp=$(python3 scripts/corner_temp.py signoff/ldo.limits.toml "$corner")

# Run one copy of the project for each count of proportional units
for kp in $counts; do
  copy="$out/kp$kp"
  mkdir -p "$copy/build"
  cp -r cells benches rtl signoff "$copy/"
  cp -r build/controller build/layout "$copy/build/"
  python3 - "$copy/cells/power_array.sp" "$kp" <<'PY'
import re, sys
path, kp = sys.argv[1], int(sys.argv[2])
text = open(path).read()
lines = [l for l in text.split("\n") if not re.match(r"Xprop\d+ ", l)]
at = next(i for i, l in enumerate(lines) if l.startswith("* Proportional units"))
lines[at + 2:at + 2] = [f"Xprop{i} GP VIN VOUT power_array_unit" for i in range(kp)]
open(path, "w").write("\n".join(lines))
PY
  # steady at the corner's own temperature, since loop_period_hot would add a run at 125 C
  at=()
  if [ "$bench" = steady ]; then at=(--at "iload=$load" --at "temp=$temp"); fi
  (cd "$copy" && signoff sim signoff/ldo.toml "$bench" --corner "$corner" "${at[@]}" --samples 0 --schematic \
     > sweep.log 2>&1; echo "kp $kp exit $?" >> sweep.log) &
done
wait

# Collect the figures; a count that gave none fails the sweep
status=0
echo "kp_sweep: $bench at corner $corner, load $load (schematic)"
for kp in $counts; do
  run=$(ls -d "$out/kp$kp"/build/signoff/ldo.sim.$bench/spec/$bench/*/ 2>/dev/null | head -1)
  if [ -z "$run" ]; then echo "kp $kp: no result"; tail -3 "$out/kp$kp/sweep.log"; status=1; continue; fi
  figures=$(grep -hE '^(vout_err_mv|ripple_mv|period_ns|code_min|code_span|undershoot_mv|t_recover_ns|vgon_move_mv) ' "$run"run.log "$run"post.log 2>/dev/null | tr "\n" " " || true)
  if [ -z "$figures" ]; then
    echo "kp $kp: no figures: $(grep -hE 'error' "$run"post.log "$run"run.log 2>/dev/null | head -1)"
    status=1
  else
    echo "kp $kp: $figures"
  fi
done
exit $status
