# Real-number model bench

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
COSIM = os.path.join(ROOT, "rtl", "controller_cosim.inc")

# Controller corners by supply, as the cosimulation wrapper picks them
LIBERTY_BY_VDD = [(1.71, "ss_n40C_1v60"), (1.89, "tt_025C_1v80"), (math.inf, "ff_100C_1v95")]

# Windows of the timing deck: VOUT against VREF, seconds
TIMING_WINDOWS = {
    "above_1mv": (10e-9, 40e-9),
    "below_1mv": (50e-9, 80e-9),
    "above_20mv": (90e-9, 120e-9),
    "below_20mv": (130e-9, 160e-9),
}
UP_SWITCHES = (41e-9, 81e-9, 121e-9)
TIMING_COLUMNS = ["vin", "clk", "outp", "outm", "done_n", "gok", "up", "clk_ctl", "to_clk"]

# Unit deck events, seconds
UNIT_ON, UNIT_OFF, PROP_ON, PROP_OFF = 20e-9, 60e-9, 100e-9, 140e-9
SETTLE_WINDOW = 9e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# Read figures and tables

def read_figures(text, names, source):
    figures = {}
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.IGNORECASE):
            raise ModelError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: '{line.strip()}' holds no number") from None
            if not math.isfinite(value):
                raise ModelError(f"{source}: '{line.strip()}' is not finite")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return figures


def read_clock_to_therm(text, vdd):
    liberty = next(name for limit, name in LIBERTY_BY_VDD if vdd < limit)
    pattern = re.compile(rf"^\*\s*{liberty}: clock_to_therm ([0-9.]+) / ([0-9.]+),")
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise ModelError(f"the cosimulation wrapper gives no clock to THERM figure for {liberty}")


# Find edges

def crossings(t, y, level, rising):
    above = y > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_after(edges, time, what):
    later = edges[edges > time]
    if len(later) == 0:
        raise ModelError(f"no {what} after {time * 1e9:.3f} ns")
    return float(later[0])


def last_before(edges, time, what):
    earlier = edges[edges < time]
    if len(earlier) == 0:
        raise ModelError(f"no {what} before {time * 1e9:.3f} ns")
    return float(earlier[-1])


def mean_between(t, y, a, b, what):
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"too few samples of {what} between {a * 1e9:.1f} and {b * 1e9:.1f} ns")
    area = np.sum((y[inside][1:] + y[inside][:-1]) / 2 * np.diff(t[inside]))
    return float(area / (t[inside][-1] - t[inside][0]))


# Time the loop from the comparator and timer run

def loop_timing(table, v_logic):
    t = table["time"]
    half = float(np.mean(table["vin"])) / 2
    clk_rise = crossings(t, table["clk"], half, True)
    clk_fall = crossings(t, table["clk"], half, False)
    done_fall = crossings(t, table["done_n"], half, False)
    done_rise = crossings(t, table["done_n"], half, True)
    gok_rise = crossings(t, table["gok"], half, True)
    ctl_rise = crossings(t, table["clk_ctl"], half, True)
    ctl_fall = crossings(t, table["clk_ctl"], half, False)
    up_edges = np.sort(np.concatenate([crossings(t, table["up"], half, True),
                                       crossings(t, table["up"], half, False)]))
    winner = np.maximum(table["outp"], table["outm"])
    decided = crossings(t, winner, v_logic, True)

    sums = {name: [] for name in ("done", "rearm", "reset", "guard", "rise", "ctl", "mid")}
    decide = {}
    period = {}
    for window, (a, b) in TIMING_WINDOWS.items():
        rises = clk_rise[(clk_rise > a) & (clk_rise < b - 5e-9)]
        if len(rises) < 3:
            raise ModelError(f"fewer than three clock edges in the {window} window")
        window_decide = []
        window_period = []
        for rise in rises:
            done = first_after(done_fall, rise, "completion")
            fall = first_after(clk_fall, done, "clock fall")
            clear = first_after(done_rise, fall, "completion clear")
            guard = first_after(gok_rise, rise, "guard end")
            nxt = first_after(clk_rise, fall, "clock rise")
            ctl = first_after(ctl_rise, rise, "controller clock")
            mid = first_after(ctl_fall, ctl, "controller clock fall")
            if ctl > nxt:
                raise ModelError(f"no controller clock in the cycle from {rise * 1e9:.3f} ns")
            if guard > nxt or mid > nxt:
                raise ModelError(f"the cycle from {rise * 1e9:.3f} ns ends before its guard or mid tap")
            cross = last_before(decided, done, "output crossing")
            window_decide.append(done - rise)
            window_period.append(nxt - rise)
            sums["done"].append(done - cross)
            sums["rearm"].append(fall - done)
            sums["reset"].append(clear - fall)
            sums["guard"].append(guard - rise)
            sums["rise"].append(nxt - max(clear, guard))
            sums["ctl"].append(ctl - rise)
            sums["mid"].append(mid - rise)
        decide[window] = float(np.mean(window_decide))
        period[window] = float(np.mean(window_period))

    ups = []
    for switch in UP_SWITCHES:
        edge = first_after(up_edges, switch, "UP edge")
        ups.append(edge - last_before(done_fall, edge, "completion"))

    timing = {f"t_{name}_ns": float(np.mean(values)) * 1e9 for name, values in sums.items()}
    timing["t_up_ns"] = float(np.mean(ups)) * 1e9
    timing["t_decide_1mv_ns"] = max(decide["above_1mv"], decide["below_1mv"]) * 1e9
    timing["t_decide_20mv_ns"] = max(decide["above_20mv"], decide["below_20mv"]) * 1e9
    timing["t_period_1mv_ns"] = max(period["above_1mv"], period["below_1mv"]) * 1e9

    # Time out the second timer and restart it
    to_rise = crossings(t, table["to_clk"], half, True)
    to_fall = crossings(t, table["to_clk"], half, False)
    if len(to_rise) < 3:
        raise ModelError("the timed-out timer made fewer than three clock edges")
    third = float(to_rise[2])
    forced = first_after(to_fall, third, "forced fall")
    timing["t_timeout_ns"] = (forced - third) * 1e9
    timing["t_restart_ns"] = (first_after(to_rise, forced, "clock rise after a timeout") - forced) * 1e9
    return timing


# Read the pass unit from the driver row and array run

def unit_steps(table):
    t = table["time"]
    iarray = table["iarray"]
    half = float(np.mean(table["vin"])) / 2
    before = mean_between(t, iarray, UNIT_ON - SETTLE_WINDOW, UNIT_ON - 1e-9, "array current")
    one = mean_between(t, iarray, UNIT_OFF - SETTLE_WINDOW, UNIT_OFF - 1e-9, "array current")
    prop = mean_between(t, iarray, PROP_OFF - SETTLE_WINDOW, PROP_OFF - 1e-9, "array current")
    rest = mean_between(t, iarray, PROP_ON - SETTLE_WINDOW, PROP_ON - 1e-9, "array current")
    i_unit = one - before
    i_prop = prop - rest
    if i_unit <= 0:
        raise ModelError("switching a unit on did not raise the array's current")
    if i_prop <= 0:
        raise ModelError("UP did not raise the array's current")

    therm = first_after(crossings(t, table["therm8"], half, True), UNIT_ON - 1e-9, "THERM8 rise")
    unit_on = first_after(crossings(t, iarray, before + i_unit / 2, True), therm, "unit current")
    up = first_after(crossings(t, table["up"], half, True), PROP_ON - 1e-9, "UP rise")
    prop_on = first_after(crossings(t, iarray, rest + i_prop / 2, True), up, "proportional current")

    vgon = table["vgon"]
    vgon_rest = mean_between(t, vgon, UNIT_ON - SETTLE_WINDOW, UNIT_ON - 1e-9, "VGON")
    inside = (t > UNIT_ON) & (t < UNIT_OFF)
    peak_index = np.nonzero(inside)[0][np.argmax(vgon[inside])]
    kick = float(vgon[peak_index]) - vgon_rest
    if kick <= 0:
        raise ModelError("VGON did not rise when a unit switched on")
    back = crossings(t[peak_index:], vgon[peak_index:], vgon_rest + kick / math.e, False)
    if len(back) == 0:
        raise ModelError("VGON did not recover after a unit switched on")
    return {
        "i_unit_ua": i_unit * 1e6,
        "i_prop_ua": i_prop * 1e6,
        "kp": i_prop / i_unit,
        "t_unit_ns": (unit_on - therm) * 1e9,
        "t_prop_ns": (prop_on - up) * 1e9,
        "vgon_kick_mv": kick * 1e3,
        "tau_vgon_ns": (float(back[0]) - float(t[peak_index])) * 1e9,
    }


# Run ngspice and the model

def render(template, directory):
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not os.path.isfile(value):
            raise ModelError(f"${name} names no file")
        text = text.replace(f"${name}", value)
    path = os.path.join(directory, template)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_spice(deck, directory):
    log = os.path.splitext(deck)[0] + ".log"
    print(f"model: running {os.path.basename(deck)}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise ModelError(f"ngspice stopped with status {status} on {deck}; see {log}")
    return text


def expand(path, drop, root):
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                name = match.group(1)
                cell = re.fullmatch(r"cells/(\w+)\.sp", name)
                if cell and cell.group(1) in drop:
                    continue
                lines.extend(expand(os.path.join(root, name), drop, root))
            else:
                lines.append(line.replace("$ROOT", root))
    return lines


def netlist_cells(path):
    with open(path) as handle:
        return {m.group(1) for m in re.finditer(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE)}


def transistor_step(directory):
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = expand(os.path.join(ROOT, "benches", "step.sp"), netlist_cells(netlist), ROOT)
    deck = os.path.join(directory, "transistor_step.sp")
    with open(deck, "w") as handle:
        handle.write(body[0])
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {netlist}\n")
        handle.writelines(body[1:])
    run_spice(deck, directory)
    return measure_step(os.path.join(directory, "step.txt"))


def measure_step(path):
    # Only the undershoot is compared; the loop may still ring when a step is released
    table = measure.read_table(path, ["vout", "iload"])
    return dict(measure.step(table, argparse.Namespace(undershoot_only=True)))


def write_params(params, path):
    with open(path, "w") as handle:
        handle.write("# Model parameters from block runs at one corner (generated by benches/model.py)\n")
        for name in PARAMETERS:
            handle.write(f"{name} = {params[name]:.6g}\n")


def run_model(params_path, directory):
    bench = os.path.join(directory, "model_bench")
    table = os.path.join(directory, "model_step.txt")
    print("model: building the real-number model", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", bench] + [os.path.join(ROOT, name) for name in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"the model does not build: {build.stdout + build.stderr}")
    print("model: running the real-number model on the load step", flush=True)
    decision = os.path.join(directory, "decision.txt")
    result = subprocess.run(["vvp", "-n", bench, f"+params={params_path}", f"+table={table}",
                             f"+decision={decision}"],
                            capture_output=True, text=True, cwd=directory)
    with open(os.path.join(directory, "model_sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed with status {result.returncode}; see model_sim.log")
    figures = read_figures(result.stdout, ["t_decide_ns", "period_ns"], "the model run")
    figures.update(measure_step(table))
    return figures


MODEL_SOURCES = ["rtl/ldo_controller.sv", "rtl/ldo_model.sv", "benches/model_bench.sv"]

PARAMETERS = ["vdd_v", "vref_v", "c_d_ff", "i_m23_ua", "gm_m23_us", "gm_m67_us", "i_m1011_ua",
              "c_load_ff", "v_thn_v", "gm_latch_us", "v_logic_v", "t_done_ns", "t_up_ns",
              "t_rearm_ns", "t_reset_ns", "t_guard_ns", "t_rise_ns", "t_ctl_ns", "t_mid_ns",
              "t_therm_ns", "t_timeout_ns", "t_restart_ns", "i_unit_ua", "di_dvout_ua_per_v",
              "di_dvgon_ua_per_v", "vgon_kick_mv", "tau_vgon_ns", "kp", "units", "c_out_pf"]


def block_parameters(directory, vdd):
    comparator = read_figures(run_spice(render("comparator.sp", directory), directory),
                              ["i_m23_ua", "i_m1011_ua", "v_thn_v", "gm_m23_us", "gm_m67_us",
                               "gm_latch_us", "c_d_ff", "c_load_ff", "v_logic_v"], "comparator.sp")
    run_spice(render("timing.sp", directory), directory)
    timing = loop_timing(measure.read_table(os.path.join(directory, "timing.txt"), TIMING_COLUMNS),
                         comparator["v_logic_v"])
    unit_text = run_spice(render("unit.sp", directory), directory)
    unit_figures = read_figures(unit_text, ["di_dvout_ua_per_v", "di_dvgon_ua_per_v", "c_out_pf"],
                                "unit.sp")
    unit = unit_steps(measure.read_table(os.path.join(directory, "unit.txt"),
                                         ["vin", "therm8", "up", "vgon", "iarray"]))
    with open(COSIM) as handle:
        clock_to_therm = read_clock_to_therm(handle.read(), vdd)

    params = dict(comparator)
    params.update({
        "vdd_v": vdd,
        "vref_v": 1.4,
        "t_done_ns": timing["t_done_ns"],
        "t_up_ns": timing["t_up_ns"] + unit["t_prop_ns"],
        "t_rearm_ns": timing["t_rearm_ns"],
        "t_reset_ns": timing["t_reset_ns"],
        "t_guard_ns": timing["t_guard_ns"],
        "t_rise_ns": timing["t_rise_ns"],
        "t_ctl_ns": timing["t_ctl_ns"],
        "t_mid_ns": timing["t_mid_ns"],
        "t_therm_ns": clock_to_therm + unit["t_unit_ns"],
        "t_timeout_ns": timing["t_timeout_ns"],
        "t_restart_ns": timing["t_restart_ns"],
        "i_unit_ua": unit["i_unit_ua"],
        "di_dvout_ua_per_v": unit_figures["di_dvout_ua_per_v"],
        "di_dvgon_ua_per_v": unit_figures["di_dvgon_ua_per_v"],
        "vgon_kick_mv": unit["vgon_kick_mv"],
        "tau_vgon_ns": unit["tau_vgon_ns"],
        "kp": round(unit["kp"]),
        "units": 32,
        "c_out_pf": unit_figures["c_out_pf"],
    })
    extra = {"t_decide_transistor_ns": timing["t_decide_1mv_ns"],
             "t_decide_20mv_transistor_ns": timing["t_decide_20mv_ns"],
             "t_period_1mv_transistor_ns": timing["t_period_1mv_ns"],
             "i_prop_ua": unit["i_prop_ua"]}
    return params, extra


def parse(argv):
    parser = argparse.ArgumentParser(prog="model.py", description="Take the real-number model's "
                                     "parameters from block runs, run it and the transistors on the load step")
    parser.add_argument("--params-only", action="store_true",
                        help="stop after writing the parameter file")
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)
    directory = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not directory or not os.path.isdir(directory):
        print("ERROR: $SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    try:
        if vdd is None:
            raise ModelError("$SIGNOFF_VDD is not set")
        params, extra = block_parameters(directory, float(vdd))
        params_path = os.path.join(directory, "model.params")
        write_params(params, params_path)
        for name in PARAMETERS:
            print(f"{name} = {params[name]:.6g}")
        for name, value in extra.items():
            print(f"{name} = {value:.6g}")
        if options.params_only:
            return 0

        model = run_model(params_path, directory)
        transistors = transistor_step(directory)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    print(f"t_decide_ns = {model['t_decide_ns']:.6g}")
    print(f"undershoot_err_mv = {abs(model['undershoot_mv'] - transistors['undershoot_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
