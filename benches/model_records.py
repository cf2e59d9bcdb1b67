# Model record runs: step phase and load sweep

import argparse
import os
import re
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class RecordError(Exception):
    pass


# Run the model bench once and collect its figures
def run_model(bench, params, table, plusargs):
    command = ["vvp", "-n", bench, f"+params={params}", f"+table={table}"] + plusargs
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} ended with status {result.returncode}:\n"
                          + (result.stdout + result.stderr)[-2000:])
    return figures_of(result.stdout, " ".join(command))


def measure(bench, table, options):
    command = [sys.executable, "benches/measure.py", bench, "--file", table] + options
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)}: {result.stderr.strip()}")
    return figures_of(result.stdout, " ".join(command))


def figures_of(text, what):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RecordError(f"{what} printed no figures")
    return figures


def need(figures, name, what):
    if name not in figures:
        raise RecordError(f"{what} printed no {name}")
    return figures[name]


# Move one step's start across a loop period
def phase(options):
    table = os.path.join(options.out, "phase_run.txt")
    base = run_model(options.bench, options.params, table, ["+steps=1"])
    period = need(base, "period_ns", "the first step run")
    rows = []
    for k in range(options.points):
        offset = period * k / options.points
        t1 = options.t1 + offset
        stop = t1 + 100.0
        run_model(options.bench, options.params, table,
                  ["+steps=1", f"+t1={t1 * 1e-9:.6e}", f"+stop={stop * 1e-9:.6e}"])
        step = measure("step", table, [])
        undershoot = need(step, "undershoot1_mv", "measure.py step")
        recovery = need(step, "t_recover1_ns", "measure.py step")
        rows.append((f"{offset:.3f}", f"{t1:.3f}", f"{undershoot:.1f}", f"{recovery:.1f}"))
        print(f"model_records: phase {offset:.3f} ns, undershoot {undershoot:.1f} mV", flush=True)

    undershoots = [float(row[2]) for row in rows]
    lines = [f"Step phase on the model, {options.params}, loop period {period:.3f} ns before the step",
             "",
             "| phase, ns | step start, ns | undershoot, mV | recovery, ns |",
             "|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    lines += ["", f"Undershoot {min(undershoots):.1f} to {max(undershoots):.1f} mV across the period."]
    return lines


# Hold each steady load and measure the limit cycle
def load_sweep(options):
    table = os.path.join(options.out, "load_run.txt")
    rows = []
    for load in options.loads:
        run_model(options.bench, options.params, table,
                  ["+mode=steady", f"+iload={load * 1e-3:.6e}", f"+stop={options.stop * 1e-9:.6e}"])
        steady = measure("steady", table, ["--start", f"{options.start * 1e-9:.6e}"])
        error = need(steady, "vout_err_mv", "measure.py steady")
        ripple = need(steady, "ripple_mv", "measure.py steady")
        period = need(steady, "period_ns", "measure.py steady")
        low = int(need(steady, "code_min", "measure.py steady"))
        high = int(need(steady, "code_max", "measure.py steady"))
        rows.append((f"{load:.1f}", f"{error:.2f}", f"{ripple:.2f}", f"{period:.3f}", f"{low} to {high}"))
        print(f"model_records: {load:.1f} mA, error {error:.2f} mV, ripple {ripple:.2f} mV", flush=True)

    lines = [f"Steady load on the model, {options.params}, window {options.start:.0f} to {options.stop:.0f} ns",
             "",
             "| load, mA | mean error, mV | ripple, mV pp | period, ns | code |",
             "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return lines


def parse(argv):
    parser = argparse.ArgumentParser(prog="model_records.py", description="Record runs of the LDO model.")
    parser.add_argument("record", choices=["phase", "load-sweep"])
    parser.add_argument("--bench", default="build/model/bench", help="compiled model bench (vvp)")
    parser.add_argument("--params", default="tests/cases/model_tt.params")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--t1", type=float, default=180.0, help="first step start, ns")
    parser.add_argument("--points", type=int, default=10, help="phases across one period")
    parser.add_argument("--loads", type=float, nargs="+", default=[0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4],
                        help="steady loads, mA")
    parser.add_argument("--stop", type=float, default=800.0, help="steady run length, ns")
    parser.add_argument("--start", type=float, default=300.0, help="steady window start, ns")
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)
    os.makedirs(options.out, exist_ok=True)
    try:
        lines = phase(options) if options.record == "phase" else load_sweep(options)
    except RecordError as error:
        print(f"model_records.py {options.record}: error: {error}", file=sys.stderr)
        return 1
    path = os.path.join(options.out, f"{options.record.replace('-', '_')}.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"model_records: written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
