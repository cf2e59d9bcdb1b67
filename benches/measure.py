# Whole-loop bench measurements

import argparse
import os
import sys

import numpy as np

MIN_ROWS = 10
MIN_WINDOW_SAMPLES = 5
MIN_MEAN_CROSSINGS = 3
STEADY_MIN_CYCLES = 10

# Arm each mean crossing only after VOUT has dropped this share of its swing below the
# mean, so that solver wiggles at the mean do not count as limit cycles.
CYCLE_HYSTERESIS = 0.1

# Arm each load step only after ILOAD has returned this share of its range past the midpoint.
STEP_HYSTERESIS = 0.1

STEP_BASELINE = 20e-9
STEP_FINAL = 10e-9
STEP_MIN_HIGH = 30e-9
STEP_BAND = 0.020
STARTUP_BAND = 0.040


# Share of a pass unit's gate swing, from VIN towards VGON, at which its current is taken to move
UNIT_SWITCH_SHARE = 0.5

# Margin of the integral path's latency below the shortest steady period
LATENCY_MARGIN = 0.1e-9

# Controller pulse widths are held to this multiple of the flops' required widths
PULSE_FACTOR = 1.3

# Controller timing runs on the routed netlist, one kit Liberty corner each
CONTROLLER_STA = "build/controller/sta_{library}.txt"
CONTROLLER_FIGURES = ["register_path_ns", "up_setup_ns", "up_hold_ns", "pulse_high_ns", "pulse_low_ns"]


class MeasureError(Exception):
    pass


# Read the wrdata table

def read_table(path, required):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    numbered = [(n + 1, line.split()) for n, line in enumerate(lines)]
    numbered = [(n, fields) for n, fields in numbered if fields]
    while numbered and numbered[0][1][0].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise MeasureError(f"{path} is empty")

    header_line, names = numbered[0]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path} line {header_line} is not a header of vector names "
                           "(write it with 'set wr_vecnames' before wrdata)")
    if names[0] != "time":
        raise MeasureError(f"{path} has '{names[0]}' as its first column, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        hint = " (write it with 'set wr_singlescale')" if "time" in repeated else ""
        raise MeasureError(f"{path} repeats the columns {', '.join(repeated)}{hint}")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for n, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {n} has {len(fields)} fields, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_number(field))
            raise MeasureError(f"{path} line {n}: '{bad}' is not a number") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path} line {n} holds a value that is not finite")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(rows)} samples, fewer than {MIN_ROWS}")

    data = np.array(rows)
    time = data[:, 0]
    back = np.nonzero(np.diff(time) < 0)[0]
    if back.size:
        raise MeasureError(f"{path}: time runs backwards after {time[back[0]]:.6e} s")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")
    return {name: data[:, k] for k, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Slice, average and cross

def segment(t, y, a, b):
    inside = (t > a) & (t < b)
    times = np.concatenate(([a], t[inside], [b]))
    values = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return times, values


def samples_between(t, a, b):
    return int(np.count_nonzero((t >= a) & (t <= b)))


def time_mean(t, y, a, b, what):
    if samples_between(t, a, b) < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"too few samples of {what} between {a * 1e9:.3f} and {b * 1e9:.3f} ns")
    times, values = segment(t, y, a, b)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (b - a))


def rising_crossings(t, y, band=0.0):
    """Times at which y rises through zero, re-armed only once y falls below -band."""
    crossings = []
    armed = False
    for i in range(len(y)):
        if y[i] < -band:
            armed = True
        if armed and y[i] >= 0 and i > 0 and y[i - 1] < 0:
            fraction = -y[i - 1] / (y[i] - y[i - 1])
            crossings.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
            armed = False
    return np.array(crossings)


def falling_crossings(t, y, band=0.0):
    return rising_crossings(t, -y, band)


def run_window(t, start):
    if start < t[0]:
        raise MeasureError(f"the run starts at {t[0] * 1e9:.3f} ns, after --start")
    if start >= t[-1]:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, before --start")
    return start, float(t[-1])


def whole_cycles(t, vout, start, minimum=MIN_MEAN_CROSSINGS - 1):
    """Rising crossings of VOUT's mean in [start, end] that bound at least minimum whole cycles."""
    begin, end = run_window(t, start)
    level = time_mean(t, vout, begin, end, "vout")
    _, values = segment(t, vout, begin, end)
    band = CYCLE_HYSTERESIS * float(np.max(values) - np.min(values))
    inside = (t >= begin) & (t <= end)
    crossings = rising_crossings(t[inside], vout[inside] - level, band)
    if len(crossings) < MIN_MEAN_CROSSINGS:
        raise MeasureError(f"vout rises through its mean {len(crossings)} times after "
                           f"{begin * 1e9:.3f} ns, fewer than {MIN_MEAN_CROSSINGS}; "
                           "no whole limit cycles to measure")
    if len(crossings) - 1 < minimum:
        raise MeasureError(f"vout completes {len(crossings) - 1} whole limit cycles after "
                           f"{begin * 1e9:.3f} ns, fewer than {minimum}")
    return crossings


def logic_edges(table, name, a, b):
    t = table["time"]
    level = table[name] - table["vin"] / 2
    rises = rising_crossings(t, level)
    falls = falling_crossings(t, level)
    inside = lambda edges: edges[(edges >= a) & (edges <= b)]
    return inside(rises), inside(falls)


def clock_period(table, a, b):
    edges, _ = logic_edges(table, "clk", a, b)
    if len(edges) < 2:
        raise MeasureError(f"clk rises {len(edges)} times in the window, too few for a period")
    return float(edges[-1] - edges[0]) / (len(edges) - 1)


def logic_supply(table, a, b):
    t = table["time"]
    window = (t >= a) & (t <= b)
    if np.min(table["vin"][window]) <= 0.5:
        raise MeasureError("vin drops to 0.5 V or below in the window, so no logic threshold")


# Measure each bench

def steady(table, options):
    t = table["time"]
    names = [f"therm{k}" for k in range(32)]
    crossings = whole_cycles(t, table["vout"], options.start, options.min_cycles)
    a, b = float(crossings[0]), float(crossings[-1])
    logic_supply(table, a, b)

    vout_mean = time_mean(t, table["vout"], a, b, "vout")
    vref_mean = time_mean(t, table["vref"], a, b, "vref")

    # Split the window at its middle crossing, so each half holds whole cycles
    middle = float(crossings[len(crossings) // 2])
    ripples = [peak_to_peak(t, table["vout"], start, end) for start, end in
               ((a, b), (a, middle), (middle, b))]

    window = (t >= a) & (t <= b)
    threshold = table["vin"][window] / 2
    code = sum((table[name][window] > threshold).astype(int) for name in names)

    return [
        ("vout_err_mv", (vout_mean - vref_mean) * 1e3),
        ("ripple_mv", ripples[0] * 1e3),
        ("ripple_first_mv", ripples[1] * 1e3),
        ("ripple_second_mv", ripples[2] * 1e3),
        ("period_ns", clock_period(table, a, b) * 1e9),
        ("code_min", int(np.min(code))),
        ("code_max", int(np.max(code))),
        ("code_span", int(np.max(code) - np.min(code))),
        ("cycles", len(crossings) - 1),
    ]


def peak_to_peak(t, y, a, b):
    _, values = segment(t, y, a, b)
    return float(np.max(values) - np.min(values))


def quiescent(table, options):
    t = table["time"]
    if options.window == "cycles":
        crossings = whole_cycles(t, table["vout"], options.start)
        a, b = float(crossings[0]), float(crossings[-1])
    else:
        a, b = run_window(t, options.start)
    logic_supply(table, a, b)

    iin = time_mean(t, table["iin"], a, b, "iin")
    iload = time_mean(t, table["iload"], a, b, "iload")
    blocks = [(f"{name}_ua", time_mean(t, table[name], a, b, name) * 1e6) for name in QUIESCENT_BLOCKS]
    vout_start, vout_end = np.interp([a, b], t, table["vout"])
    charge = options.cap * (vout_end - vout_start) / (b - a)

    return [
        ("iq_ua", (iin - iload - charge) * 1e6),
        ("dq_ua", charge * 1e6),
        ("period_ns", clock_period(table, a, b) * 1e9),
    ] + blocks


def step(table, options):
    # With --undershoot-only the recovery is neither measured nor required to settle (the
    # model's comparison with the transistors judges the undershoot alone)
    undershoot_only = options.undershoot_only
    t = table["time"]
    vout = table["vout"]
    iload = table["iload"]
    low, high = float(np.min(iload)), float(np.max(iload))
    if high <= low:
        raise MeasureError("iload is constant, so there is no load step")
    middle = (low + high) / 2
    band = STEP_HYSTERESIS * (high - low)
    rises = rising_crossings(t, iload - middle, band)
    falls = falling_crossings(t, iload - middle, band)
    if len(rises) == 0:
        raise MeasureError("iload never rises through the midpoint of its range")

    figures = []
    undershoots = []
    recoveries = []
    previous_fall = float(t[0])
    for k, rise in enumerate(rises, start=1):
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"load step {k} at {rise * 1e9:.3f} ns is never released")
        fall = float(later[0])
        if rise - STEP_BASELINE < previous_fall:
            raise MeasureError(f"load step {k} at {rise * 1e9:.3f} ns has less than "
                               f"{STEP_BASELINE * 1e9:.0f} ns of quiet load before it")
        if fall - rise < STEP_MIN_HIGH:
            raise MeasureError(f"load step {k} is held {(fall - rise) * 1e9:.3f} ns, "
                               f"shorter than {STEP_MIN_HIGH * 1e9:.0f} ns")

        before = time_mean(t, vout, rise - STEP_BASELINE, rise, f"vout before step {k}")
        final = time_mean(t, vout, fall - STEP_FINAL, fall, f"vout before release {k}")
        times, values = segment(t, vout, rise, fall)
        undershoot = before - float(np.min(values))

        figures.append((f"undershoot{k}_mv", undershoot * 1e3))
        undershoots.append(undershoot)
        previous_fall = fall
        if undershoot_only:
            continue

        offset = values - final
        outside = np.nonzero(np.abs(offset) > STEP_BAND)[0]
        if len(outside) == 0:
            recovery = 0.0
        else:
            j = outside[-1]
            if j == len(values) - 1:
                raise MeasureError(f"vout is still outside its final value ±{STEP_BAND * 1e3:.0f} mV "
                                   f"when load step {k} is released")
            edge = final + np.sign(offset[j]) * STEP_BAND
            fraction = (edge - values[j]) / (values[j + 1] - values[j])
            recovery = times[j] + fraction * (times[j + 1] - times[j]) - rise

        figures.append((f"t_recover{k}_ns", recovery * 1e9))
        recoveries.append(recovery)

    figures.append(("undershoot_mv", max(undershoots) * 1e3))
    if not undershoot_only:
        figures.append(("t_recover_ns", max(recoveries) * 1e9))
    return figures


def startup(table, options):
    t = table["time"]
    enable = table["en"] - table["vin"] / 2
    rises = rising_crossings(t, enable)
    if len(rises) != 1:
        raise MeasureError(f"en rises {len(rises)} times, not exactly once")
    on = float(rises[0])
    if len(falling_crossings(t[t > on], enable[t > on])):
        raise MeasureError("en falls again after it rises")
    if np.interp(on, t, table["vin"]) <= 0.5:
        raise MeasureError("vin is 0.5 V or below when en rises, so no logic threshold")

    offset = table["vout"] - table["vref"]
    outside = np.nonzero(np.abs(offset) > STARTUP_BAND)[0]
    if len(outside) == 0:
        raise MeasureError(f"vout never leaves vref ±{STARTUP_BAND * 1e3:.0f} mV, so there is no start-up")
    j = outside[-1]
    if j == len(t) - 1:
        raise MeasureError(f"vout is outside vref ±{STARTUP_BAND * 1e3:.0f} mV at the end of the run; "
                           "it never regulates")
    edge = np.sign(offset[j]) * STARTUP_BAND
    fraction = (edge - offset[j]) / (offset[j + 1] - offset[j])
    settled = t[j] + fraction * (t[j + 1] - t[j])
    if settled < on:
        raise MeasureError("vout is within the band from before en rises")
    held = t[-1] - settled
    if held < options.hold:
        raise MeasureError(f"vout holds within the band for {held * 1e9:.3f} ns at the end, "
                           f"shorter than --hold {options.hold * 1e9:.3f} ns")

    return [("t_reg_ns", (settled - on) * 1e9)]


def library_of(process, vdd):
    """Kit Liberty corner nearest to a transistor corner, on the slow side where the kit has one."""
    if process == "ss":
        return "ss_n40C_1v60" if vdd < 1.71 else "ss_n40C_1v76"
    if process == "ff":
        return "ff_100C_1v95" if vdd > 1.89 else "ff_100C_1v65"
    if process in ("tt", "sf", "fs"):
        return "tt_025C_1v80"
    raise MeasureError(f"no Liberty corner for process '{process}'")


def bench_library(options):
    """The Liberty corner named by --library, or the one nearest to the bench's corner."""
    if options.library:
        return options.library
    process = os.environ.get("SIGNOFF_PROCESS")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not process or not vdd:
        raise MeasureError("no --library and no SIGNOFF_PROCESS and SIGNOFF_VDD to choose one")
    try:
        return library_of(process, float(vdd))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD '{vdd}' is not a number") from None


def controller_bounds(library, pattern=CONTROLLER_STA):
    """The routed controller's timing at one Liberty corner, in seconds."""
    path = pattern.format(library=library)
    if not os.path.isfile(path):
        raise MeasureError(f"no controller timing {path} (make controller)")
    figures = {}
    for line in open(path).read().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in CONTROLLER_FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name} '{value}' is not a number") from None
    missing = [name for name in CONTROLLER_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    bad = [name for name in CONTROLLER_FIGURES if not np.isfinite(figures[name]) or figures[name] < 0
           or figures[name] > 10]
    if bad:
        raise MeasureError(f"{path}: {', '.join(bad)} out of range")
    return {name: value * 1e-9 for name, value in figures.items()}


def clocking(table, options):
    t = table["time"]
    a, b = run_window(t, options.start)
    logic_supply(table, a, b)
    bounds = controller_bounds(bench_library(options), options.sta)

    rises, falls = logic_edges(table, "clk_ctl", a, b)
    if len(rises) < 2:
        raise MeasureError(f"clk_ctl rises {len(rises)} times in the window, too few for an interval")
    highs = [f - r for r in rises for f in falls[falls > r][:1]]
    lows = [r - f for f in falls for r in rises[rises > f][:1]]
    if not highs or not lows:
        raise MeasureError("clk_ctl has no whole high and low pulse in the window")

    # Pair each controller clock edge with the UP edges around it
    up_rises, up_falls = logic_edges(table, "up", a, b)
    up_edges = np.sort(np.concatenate((up_rises, up_falls)))
    if len(up_edges) == 0:
        raise MeasureError("up never changes in the window, so its setup and hold are unknown")
    setups = []
    holds = []
    for k, edge in enumerate(rises):
        before = up_edges[up_edges < edge]
        after = up_edges[up_edges > edge]
        earlier = rises[k - 1] if k > 0 else a
        if len(before) and before[-1] > earlier:
            setups.append(edge - before[-1])
        if len(after):
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise MeasureError("no clk_ctl edge has a up change on both sides in the window")

    interval = float(np.min(np.diff(rises)))
    high, low, setup, hold = float(min(highs)), float(min(lows)), float(min(setups)), float(min(holds))
    return [
        ("ctl_interval_min_ns", interval * 1e9),
        ("ctl_high_min_ns", high * 1e9),
        ("ctl_low_min_ns", low * 1e9),
        ("up_setup_min_ns", setup * 1e9),
        ("up_hold_min_ns", hold * 1e9),
        ("ctl_interval_margin_ns", (interval - bounds["register_path_ns"]) * 1e9),
        ("ctl_high_margin_ns", (high - PULSE_FACTOR * bounds["pulse_high_ns"]) * 1e9),
        ("ctl_low_margin_ns", (low - PULSE_FACTOR * bounds["pulse_low_ns"]) * 1e9),
        ("up_setup_margin_ns", (setup - bounds["up_setup_ns"]) * 1e9),
        ("up_hold_margin_ns", (hold - bounds["up_hold_ns"]) * 1e9),
    ]


def rise_intervals(table, name, a, b):
    rises, _ = logic_edges(table, name, a, b)
    if len(rises) < 3:
        raise MeasureError(f"{name} rises {len(rises)} times in the window, too few for its intervals")
    return rises, np.diff(rises)


def latency(table, options):
    """CLK's rise to the moment the unit it moved crosses the middle of its gate swing."""
    t = table["time"]
    a, b = run_window(t, options.start)
    logic_supply(table, a, b)
    clock_rises, periods = rise_intervals(table, "clk", a, b)
    ctl_rises, _ = logic_edges(table, "clk_ctl", a, b)
    if len(ctl_rises) == 0:
        raise MeasureError("clk_ctl never rises in the window")

    # Take each unit gate's crossings of its switching level
    level = table["vin"] - UNIT_SWITCH_SHARE * (table["vin"] - table["vgon"])
    latencies = []
    for k in range(32):
        gate = table[f"g{k}"] - level
        crossings = np.sort(np.concatenate((rising_crossings(t, gate), falling_crossings(t, gate))))
        for moved in crossings[(crossings > a) & (crossings <= b)]:
            clocks = ctl_rises[ctl_rises < moved]
            if len(clocks) == 0:
                continue
            launches = clock_rises[clock_rises <= clocks[-1]]
            if len(launches) == 0:
                continue
            latencies.append(moved - launches[-1])
    if not latencies:
        raise MeasureError("no unit gate switches after a controller clock in the window")

    worst = float(max(latencies))
    shortest = float(np.min(periods))
    return [
        ("latency_max_ns", worst * 1e9),
        ("period_min_ns", shortest * 1e9),
        ("latency_margin_ns", (shortest - LATENCY_MARGIN - worst) * 1e9),
        ("unit_moves", len(latencies)),
    ]


def guard(table, options):
    """The period guard alone: CLK's rise to rise with a decision at once after each rise."""
    t = table["time"]
    a, b = run_window(t, options.start)
    logic_supply(table, a, b)
    bounds = controller_bounds(bench_library(options), options.sta)
    _, intervals = rise_intervals(table, "clk", a, b)
    ctl_rises, ctl_falls = logic_edges(table, "clk_ctl", a, b)
    highs = [f - r for r in ctl_rises for f in ctl_falls[ctl_falls > r][:1]]
    lows = [r - f for f in ctl_falls for r in ctl_rises[ctl_rises > f][:1]]
    if not highs or not lows:
        raise MeasureError("clk_ctl has no whole high and low pulse in the window")
    shortest, high, low = float(np.min(intervals)), float(min(highs)), float(min(lows))
    return [
        ("guard_ns", shortest * 1e9),
        ("guard_spread_ns", float(np.max(intervals) - shortest) * 1e9),
        ("guard_high_ns", high * 1e9),
        ("guard_low_ns", low * 1e9),
        ("guard_margin_ns", (shortest - bounds["register_path_ns"]) * 1e9),
        ("guard_high_margin_ns", (high - PULSE_FACTOR * bounds["pulse_high_ns"]) * 1e9),
        ("guard_low_margin_ns", (low - PULSE_FACTOR * bounds["pulse_low_ns"]) * 1e9),
    ]


# Supply currents of the blocks, each from its own strap or source
QUIESCENT_BLOCKS = ["ictl", "icomparator", "itimer", "idriver", "ibias"]

BENCHES = {
    "steady": (steady, ["time", "vin", "vref", "vout", "clk"] + [f"therm{k}" for k in range(32)]),
    "quiescent": (quiescent, ["time", "vin", "vref", "vout", "clk", "iin", "iload"] + QUIESCENT_BLOCKS),
    "step": (step, ["time", "vin", "vout", "iload"]),
    "startup": (startup, ["time", "vin", "vref", "vout", "en"]),
    "clocking": (clocking, ["time", "vin", "up", "clk_ctl"]),
    "latency": (latency, ["time", "vin", "vgon", "clk", "clk_ctl"] + [f"g{k}" for k in range(32)]),
    "guard": (guard, ["time", "vin", "clk", "clk_ctl"]),
}


# Parse the command line

def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Measure a whole-loop bench "
                                     "from its wrdata table, $SIGNOFF_DIR/BENCH.txt.")
    benches = parser.add_subparsers(dest="bench", required=True)

    parsers = {}
    for name in BENCHES:
        parsers[name] = benches.add_parser(name)
        parsers[name].add_argument("--file", help="table to read in place of $SIGNOFF_DIR/BENCH.txt")
    for name in ("steady", "quiescent", "clocking", "latency", "guard"):
        parsers[name].add_argument("--start", type=float, default=300e-9, metavar="SECONDS",
                                   help="start of the steady window (default 300e-9)")
    for name in ("clocking", "guard"):
        parsers[name].add_argument("--library", metavar="NAME",
                                   help="kit Liberty corner of the controller's bounds (default: from "
                                   "SIGNOFF_PROCESS and SIGNOFF_VDD)")
        parsers[name].add_argument("--sta", default=CONTROLLER_STA, metavar="PATTERN",
                                   help=f"controller timing file, with {{library}} (default {CONTROLLER_STA})")
    parsers["steady"].add_argument("--min-cycles", type=count, default=STEADY_MIN_CYCLES, metavar="N",
                                   help=f"fewest whole limit cycles in the window (default {STEADY_MIN_CYCLES})")
    parsers["step"].add_argument("--undershoot-only", action="store_true",
                                 help="measure each undershoot alone, with no recovery and no settling required")
    parsers["quiescent"].add_argument("--cap", type=positive, default=300e-12, metavar="FARADS",
                                      help="output capacitor (default 300e-12)")
    parsers["quiescent"].add_argument("--window", choices=["cycles", "span"], default="cycles",
                                      help="whole limit cycles (default) or all of [start, end]")
    parsers["startup"].add_argument("--hold", type=positive, default=100e-9, metavar="SECONDS",
                                    help="shortest final interval in the band (default 100e-9)")
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)
    measure, required = BENCHES[options.bench]
    try:
        if options.file:
            path = options.file
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{options.bench}.txt")
        else:
            raise MeasureError("SIGNOFF_DIR is not set and no --file is given")
        figures = measure(read_table(path, required), options)
    except MeasureError as error:
        print(f"measure.py {options.bench}: error: {error}", file=sys.stderr)
        return 1

    # Print every figure or none, so that a failed bench leaves no partial result
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        if float(text) == 0:
            text = text.lstrip("-")
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
