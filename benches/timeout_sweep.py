# Timeout and late decision sweep

import argparse
import hashlib
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, positive, read_table  # noqa: E402

DECK = "benches/timeout_sweep.sp"
BITS = 32
THERMS = [f"v(t{i})" for i in range(BITS)]
COLUMNS = ["v(clk)", "v(clk_ctl)", "v(outp)", "v(xdut.to_n)"] + THERMS
NS = 1e-9
PS = 1e-12

# The swept decision may move the swept evaluation's CLK rise by no more
# than solver noise, since it comes after that rise.
RISE_TOLERANCE = 2 * PS

# The controller clock for the decision before the swept evaluation rises
# with the swept evaluation's CLK, within this time of it.
EARLY = 0.6 * NS

# The code from that clock settles within this share of a guard, and the
# next controller clock comes at least a guard after it.
SETTLE_SHARE = 0.85

# Kit cells of the controller and the bench, and the run's corner files
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# Find edges

def crossings(t, y, level):
    """Times where y crosses level, each with +1 rising or -1 falling."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    return [(float(time), 1 if above[k + 1] else -1) for time, k in zip(times, index)]


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def evaluation_rise(table, evaluation, vdd):
    rises = [time for time, sense in crossings(table["time"], table["v(clk)"], vdd / 2) if sense > 0]
    if len(rises) < evaluation:
        raise MeasureError(f"CLK rises {len(rises)} times, fewer than the evaluation {evaluation}")
    return rises[evaluation - 1], rises[evaluation:]


def timeout_after(table, start, vdd):
    """First fall of the timeout latch's TO_N and of CLK after start."""
    t = table["time"]
    to_falls = [time for time, sense in crossings(t, table["v(xdut.to_n)"], vdd / 2)
                if sense < 0 and time > start]
    clk_falls = [time for time, sense in crossings(t, table["v(clk)"], vdd / 2)
                 if sense < 0 and time > start]
    if not to_falls:
        raise MeasureError(f"the timeout never fires after {start / NS:.3f} ns")
    if not clk_falls:
        raise MeasureError(f"CLK never falls after {start / NS:.3f} ns")
    return to_falls[0], clk_falls[0]


# Read the code

def code_at(table, when, vdd):
    """THERM bits above half supply, and how many sit between 10% and 90%."""
    t = table["time"]
    levels = np.array([value_at(t, table[name], when) for name in THERMS])
    code = int(np.sum(levels > vdd / 2))
    undecided = int(np.sum((levels > 0.1 * vdd) & (levels < 0.9 * vdd)))
    return code, undecided


# Measure one run from the swept evaluation's CLK rise to its end

def analyse(table, evaluation, vdd, settle):
    t = table["time"]
    start, later_rises = evaluation_rise(table, evaluation, vdd)
    end = float(t[-1])
    edges = [(time, sense) for time, sense in crossings(t, table["v(clk_ctl)"], vdd / 2)]

    # Pair each edge with the one before it; a pulse counts once both
    # edges lie in the run and its closing edge follows the CLK rise
    lows, highs = [], []
    for (before, sense_before), (after, sense_after) in zip(edges, edges[1:]):
        if after <= start:
            continue
        if sense_before < 0 and sense_after > 0:
            lows.append(after - before)
        elif sense_before > 0 and sense_after < 0:
            highs.append(after - before)

    # The swept CLK rise brings the clock for the decision before it
    rises = [time for time, sense in edges if sense > 0]
    first = [time for time in rises if start - EARLY / 12 < time <= start + EARLY]
    if len(first) != 1:
        raise MeasureError(f"{len(first)} controller clocks rise within {EARLY / NS:.1f} ns of the swept "
                           "evaluation's CLK rise, not the one for the decision before it")
    later = [time for time in rises if time > start + EARLY]
    settled = start + settle
    early = [time for time in later if time <= settled]
    if early:
        raise MeasureError(f"CLK_CTL rises at {early[0] / NS:.3f} ns, within the "
                           f"{settle / NS:.3f} ns that the code takes to settle")
    if settled >= end:
        raise MeasureError(f"the run ends {(end - start) / NS:.3f} ns after the swept CLK rise")

    # Sample the code once settled, at each later controller clock and at the end
    samples = [settled] + later + [end]
    codes = [code_at(table, when, vdd) for when in samples]
    undecided = sum(u for _, u in codes)
    unclocked = codes[1 if later else -1][0] - codes[0][0]
    changes = [codes[k + 1][0] - codes[k][0] for k in range(1, len(samples) - 1)]

    return {
        "start": start,
        "lows": lows,
        "highs": highs,
        "rises": len(later),
        "code_start": codes[0][0],
        "code_end": codes[-1][0],
        "changes": changes,
        "unclocked": unclocked,
        "undecided": undecided,
        "clk_after": len(later_rises),
    }


def is_bad(result):
    return (any(abs(c) > 1 for c in result["changes"]) or result["undecided"] > 0
            or result["unclocked"] != 0 or result["clk_after"] == 0)


def narrowest(values):
    return min(values) if values else None


def show_ns(value):
    return "none" if value is None else f"{value / NS:.3f}"


def summarise(results):
    """Figures over all steps: narrowest pulses, largest code change, bad steps."""
    lows = [w for r in results for w in r["lows"]]
    highs = [w for r in results for w in r["highs"]]
    changes = [abs(c) for r in results for c in r["changes"]]
    return {
        "ctl_high_min": narrowest(highs),
        "ctl_low_min": narrowest(lows),
        "code_step_max": max(changes) if changes else None,
        "code_bad_steps": sum(1 for r in results if is_bad(r)),
        "stuck_steps": sum(1 for r in results if r["clk_after"] == 0),
    }


def step_line(offset, to_timeout, result):
    changes = " ".join(f"{c:+d}" for c in result["changes"]) or "none"
    return (f"offset_ns: {offset / NS:.3f}  to_timeout_ps: {to_timeout / PS:+.0f}  "
            f"ctl_low_ns: {show_ns(narrowest(result['lows']))}  "
            f"ctl_high_ns: {show_ns(narrowest(result['highs']))}  "
            f"ctl_rises: {result['rises']}  code: {result['code_start']} -> {result['code_end']}  "
            f"steps: {changes}  undecided: {result['undecided']}  "
            f"unclocked: {result['unclocked']}  clk_after: {result['clk_after']}"
            f"{'  BAD' if is_bad(result) else ''}")


def print_summary(summary):
    print(f"ctl_high_min_ns = {show_ns(summary['ctl_high_min'])}")
    print(f"ctl_low_min_ns = {show_ns(summary['ctl_low_min'])}")
    step_max = summary["code_step_max"]
    print(f"code_step_max = {'none' if step_max is None else step_max}")
    print(f"code_bad_steps = {summary['code_bad_steps']}")
    print(f"stuck_steps = {summary['stuck_steps']}")


# Run the deck

def snapshot(out_dir):
    """Copy the deck and its project includes, and write the corner's includes beside them,
    so every step runs the same netlists."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the sweep through "
                           "signoff sim (make timeout-sweep)")
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    for name in (header, netlist, kit):
        if not Path(name).is_file():
            raise MeasureError(f"the deck needs {name}, which is missing")
    root = out_dir / "snapshot"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    (root / "corner.inc").write_text(f".include {header}\n.include {netlist}\n.include {kit}\n")
    files = [DECK]
    for line in (ROOT / DECK).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] != "corner.inc":
            files.append(fields[1])
    for name in files:
        source = ROOT / name
        if not source.is_file():
            raise MeasureError(f"the deck needs {name}, which is missing (run make controller)")
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, root / name)
        digest = hashlib.sha256(source.read_bytes()).hexdigest()[:12]
        print(f"snapshot: {name} sha256 {digest}")
    return root


def run_deck(root, out_dir, name, **parameters):
    table = out_dir / f"{name}.txt"
    log = out_dir / f"{name}.log"
    if table.exists():
        table.unlink()
    command = ["ngspice", "-b", "-D", f"out={table}"]
    for key, value in parameters.items():
        command += ["-D", f"{key}={value:.6e}"]
    command.append(DECK)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "timeout_sweep: wrote" not in text:
        raise MeasureError(f"ngspice failed on {name} (status {status}); see {log}")
    return read_table(str(table), ["time"] + COLUMNS)


def corner_timing(table, evaluation, vdd):
    """End the climb while CLK is low before the swept evaluation, and size the run and the
    settling time from the corner's guard."""
    t = table["time"]
    rises = [time for time, sense in crossings(t, table["v(clk)"], vdd / 2) if sense > 0]
    falls = [time for time, sense in crossings(t, table["v(clk)"], vdd / 2) if sense < 0]
    if len(rises) < evaluation + 1:
        raise MeasureError(f"CLK rises {len(rises)} times with the climb on, fewer than {evaluation + 1}")
    before, swept = rises[evaluation - 2], rises[evaluation - 1]
    fall = [time for time in falls if before < time < swept]
    if not fall:
        raise MeasureError("CLK does not fall between the last climbing evaluation and the swept one")
    guard = swept - before
    return {"climb_end": (fall[0] + swept) / 2, "t_stop": swept + 8 * guard, "settle": SETTLE_SHARE * guard}


def sweep(options):
    out_dir = Path(options.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    vdd = options.vdd

    # Time the corner with the climb on, then the swept evaluation with no decision in it
    root = snapshot(out_dir)
    timing = corner_timing(run_deck(root, out_dir, "climb"), options.evaluation, vdd)
    runs = {"climb_end": timing["climb_end"], "t_stop": timing["t_stop"]}
    reference = run_deck(root, out_dir, "reference", **runs)
    start, _ = evaluation_rise(reference, options.evaluation, vdd)
    timeout, clk_fall = timeout_after(reference, start, vdd)
    base = analyse(reference, options.evaluation, vdd, timing["settle"])
    print(f"reference: clk_rise_ns: {start / NS:.3f}  timeout_ns: {(timeout - start) / NS:.3f}  "
          f"clk_fall_ns: {(clk_fall - start) / NS:.3f}  code: {base['code_start']}  "
          f"ctl_rises: {base['rises']}")
    if base["code_start"] != options.start_code:
        raise MeasureError(f"the climb reached code {base['code_start']}, not {options.start_code}")
    if base["rises"] != 0 or base["code_end"] != base["code_start"] or is_bad(base):
        raise MeasureError("the reference timeout clocked the controller or moved the code: "
                           + step_line(0.0, 0.0, base))

    # Step the decision across the timeout
    count = int(round((options.before + options.after) / options.step)) + 1
    relative = [-options.before + k * options.step for k in range(count)]
    crosses = [timeout + r for r in relative]

    def one(k):
        return run_deck(root, out_dir, f"step{k:02d}", t_cross=crosses[k], **runs)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        tables = list(pool.map(one, range(count)))

    results = []
    for k, table in enumerate(tables):
        result = analyse(table, options.evaluation, vdd, timing["settle"])
        if abs(result["start"] - start) > RISE_TOLERANCE:
            raise MeasureError(f"step {k}: the swept evaluation's CLK rise moved to "
                               f"{result['start'] / NS:.4f} ns from {start / NS:.4f} ns")
        results.append(result)
        print(step_line(crosses[k] - start, relative[k], result))

    summary = summarise(results)
    print_summary(summary)
    if summary["ctl_low_min"] is None:
        raise MeasureError("no swept decision clocked the controller; the sweep does not reach "
                           "the decided side of the timeout")
    return summary


def check_table(options):
    """Measure one written table, as for one step."""
    table = read_table(options.table, ["time"] + COLUMNS)
    result = analyse(table, options.evaluation, options.vdd, options.settle)
    print(step_line(0.0, 0.0, result))
    summary = summarise([result])
    print_summary(summary)
    return summary


def parse(argv):
    parser = argparse.ArgumentParser(description="Step a decision across the timer's timeout")
    parser.add_argument("--out", default="build/timeout_sweep", help="folder for tables and logs")
    parser.add_argument("--table", help="measure this table only, without running ngspice")
    parser.add_argument("--evaluation", type=int, default=5, help="CLK rise of the swept evaluation")
    parser.add_argument("--start-code", type=int, default=4)
    parser.add_argument("--vdd", type=positive, default=float(os.environ.get("SIGNOFF_VDD", 1.8)),
                        help="supply (default $SIGNOFF_VDD, else 1.8)")
    parser.add_argument("--settle", type=positive, default=1.5 * NS,
                        help="code settling time after the swept CLK rise, with --table (default 1.5e-9)")
    parser.add_argument("--before", type=float, default=300 * PS)
    parser.add_argument("--after", type=float, default=300 * PS)
    parser.add_argument("--step", type=positive, default=20 * PS)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)
    try:
        summary = check_table(options) if options.table else sweep(options)
    except MeasureError as error:
        print(f"timeout_sweep: {error}")
        print("timeout_sweep FAIL")
        return 1
    if summary["code_bad_steps"] or summary["stuck_steps"]:
        print("timeout_sweep FAIL")
        return 2
    print("timeout_sweep PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
