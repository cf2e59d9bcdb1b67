# Model bench measurement tests

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

NS = 1e-9
CASES = ROOT / "tests" / "cases"
from tally import check, finish  # noqa: E402


def fails(function, *args):
    try:
        function(*args)
    except model.ModelError:
        return True
    return False


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def square(t, edges, vin, start_high=False):
    """Logic waveform with 20 ps edges toggling at each listed time."""
    y = np.full_like(t, vin if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        ramp = np.clip((t - edge) / 20e-12 + 0.5, 0, 1)
        y = np.where(t >= edge - 10e-12, (vin * ramp if level else vin * (1 - ramp)), y)
    return y


# Read printed figures

def test_figures():
    text = "i_m23_ua = 116.2\nnoise line\nc_d_ff = 7.18\n"
    figures = model.read_figures(text, ["i_m23_ua", "c_d_ff"], "case")
    check("figures known answer", figures == {"i_m23_ua": 116.2, "c_d_ff": 7.18})
    check("figures missing name fails", fails(model.read_figures, text, ["gm_m67_us"], "case"))
    check("figures garbled number fails",
          fails(model.read_figures, "c_d_ff = 7.1x8\n", ["c_d_ff"], "case"))
    check("figures nan fails", fails(model.read_figures, "c_d_ff = nan\n", ["c_d_ff"], "case"))
    check("figures ngspice error fails",
          fails(model.read_figures, "c_d_ff = 7\nError: no such vector\n", ["c_d_ff"], "case"))
    check("figures empty fails", fails(model.read_figures, "", ["c_d_ff"], "case"))


# Pick the controller's corner by supply

def test_clock_to_therm():
    text = (CASES / "model_cosim_header.txt").read_text()
    check("clock to THERM at 1.62 V is the slow corner's", model.read_clock_to_therm(text, 1.62) == 1.853)
    check("clock to THERM at 1.8 V is the typical corner's", model.read_clock_to_therm(text, 1.8) == 0.911)
    check("clock to THERM at 1.98 V is the fast corner's", model.read_clock_to_therm(text, 1.98) == 0.611)
    check("clock to THERM missing corner fails",
          fails(model.read_clock_to_therm, "\n".join(text.splitlines()[:1]), 1.8))


# Cross a level

def test_crossings():
    t = np.linspace(0, 10 * NS, 1001)
    y = np.interp(t, [0, 2 * NS, 4 * NS, 6 * NS], [0, 1, 1, 0])
    rises = model.crossings(t, y, 0.5, True)
    falls = model.crossings(t, y, 0.5, False)
    check("crossing rise at 1 ns", len(rises) == 1 and close(rises[0], 1 * NS, 1e-13))
    check("crossing fall at 5 ns", len(falls) == 1 and close(falls[0], 5 * NS, 1e-13))


# Time a synthetic loop

def synthetic_loop(decide_above, decide_below, guard=1.3 * NS, restart=1.4 * NS):
    """CLK cycles with known timer delays; each window decides at its own speed."""
    vin = 1.8
    t = np.arange(0, 162 * NS, 2e-12)
    clk, done, gok, ctl, up = [], [], [], [], []
    outp = np.zeros_like(t)
    rise = 3 * NS
    up_level = False
    while rise < 158 * NS:
        above = any(a <= rise < b for a, b in [model.TIMING_WINDOWS["above_1mv"],
                                              model.TIMING_WINDOWS["above_20mv"]]) or rise < 41 * NS \
            or 81 * NS <= rise < 121 * NS
        decide = decide_above if above else decide_below
        d = rise + decide
        fall = d + 0.17 * NS
        clear = fall + 0.30 * NS
        ready = max(rise + guard, fall + 0.05 * NS)
        clk += [rise, fall]
        done += [d, clear]
        gok += [rise + 0.05 * NS, ready]
        ctl += [rise + 0.16 * NS, rise + 0.65 * NS]
        if up_level == above:
            up.append(d + 0.28 * NS)
            up_level = not above
        outp = np.where((t > d - 0.11 * NS) & (t < fall),
                        np.minimum(1.8, (t - (d - 0.11 * NS)) / (0.05 * NS) * 0.9 + 0.9), outp)
        rise = max(clear, ready) + 0.19 * NS
    timed_out = [3 * NS]
    while len(timed_out) < 7:
        timed_out += [timed_out[-1] + 2.3 * NS, timed_out[-1] + 2.3 * NS + restart]
    table = {
        "time": t,
        "vin": np.full_like(t, vin),
        "clk": square(t, clk, vin),
        "done_n": square(t, done, vin, start_high=True),
        "gok": square(t, gok, vin, start_high=True),
        "clk_ctl": square(t, ctl, vin),
        "up": square(t, up, vin),
        "outp": outp,
        "outm": np.zeros_like(t),
        "to_clk": square(t, timed_out[:7], vin),
    }
    return table


def test_loop_timing():
    timing = model.loop_timing(synthetic_loop(0.5 * NS, 0.4 * NS), 0.9)
    check("timing rearm 0.17 ns", close(timing["t_rearm_ns"], 0.17, 0.005))
    check("timing reset 0.30 ns", close(timing["t_reset_ns"], 0.30, 0.005))
    check("timing guard 1.3 ns", close(timing["t_guard_ns"], 1.3, 0.005))
    check("timing rise after the guard 0.19 ns", close(timing["t_rise_ns"], 0.19, 0.005))
    check("timing controller clock rise 0.16 ns", close(timing["t_ctl_ns"], 0.16, 0.005))
    check("timing controller clock fall at the mid tap 0.65 ns", close(timing["t_mid_ns"], 0.65, 0.005))
    check("timing UP 0.28 ns", close(timing["t_up_ns"], 0.28, 0.005))
    check("timing completion 0.11 ns", close(timing["t_done_ns"], 0.11, 0.01))
    check("timing timeout 2.3 ns", close(timing["t_timeout_ns"], 2.3, 0.005))
    check("timing restart 1.4 ns", close(timing["t_restart_ns"], 1.4, 0.005))
    check("timing slower side above", close(timing["t_decide_1mv_ns"], 0.5, 0.005))
    swapped = model.loop_timing(synthetic_loop(0.4 * NS, 0.5 * NS), 0.9)
    check("timing slower side below", close(swapped["t_decide_1mv_ns"], 0.5, 0.005))

    # Rise after the comparator's reset where it ends after the guard
    reset_later = model.loop_timing(synthetic_loop(0.5 * NS, 0.4 * NS, guard=0.8 * NS), 0.9)
    check("timing guard 0.8 ns under a later reset", close(reset_later["t_guard_ns"], 0.8, 0.005))
    check("timing rise after a later reset 0.19 ns", close(reset_later["t_rise_ns"], 0.19, 0.005))
    check("timing period at 1 mV from the slower side above 1.16 ns",
          close(reset_later["t_period_1mv_ns"], 1.16, 0.005))
    reset_later = model.loop_timing(synthetic_loop(0.4 * NS, 0.5 * NS, guard=0.8 * NS), 0.9)
    check("timing period at 1 mV from the slower side below 1.16 ns",
          close(reset_later["t_period_1mv_ns"], 1.16, 0.005))

    broken = synthetic_loop(0.5 * NS, 0.4 * NS)
    broken["clk"] = np.zeros_like(broken["time"])
    check("timing without a clock fails", fails(model.loop_timing, broken, 0.9))
    broken = synthetic_loop(0.5 * NS, 0.4 * NS)
    broken["gok"] = np.zeros_like(broken["time"])
    check("timing without a guard end fails", fails(model.loop_timing, broken, 0.9))
    broken = synthetic_loop(0.5 * NS, 0.4 * NS)
    broken["clk_ctl"] = np.zeros_like(broken["time"])
    check("timing without a controller clock fails", fails(model.loop_timing, broken, 0.9))
    broken = synthetic_loop(0.5 * NS, 0.4 * NS)
    broken["to_clk"] = square(broken["time"], [3 * NS, 5.3 * NS, 6.7 * NS, 9.0 * NS, 10.4 * NS, 12.7 * NS], 1.8)
    check("timing without a rise after the timeout fails", fails(model.loop_timing, broken, 0.9))

    # Refuse a timing table without gok
    try:
        model.measure.read_table(CASES / "model_timing_tap_f.txt", model.TIMING_COLUMNS)
        refused = False
    except model.measure.MeasureError:
        refused = True
    check("timing table without gok fails", refused)


# Read a pass unit's switching

def synthetic_unit(i_unit, kick):
    vin = 1.8
    t = np.arange(0, 180 * NS, 10e-12)
    therm = square(t, [20.3 * NS, 60.3 * NS], vin)
    up = square(t, [100.2 * NS, 140.2 * NS], vin)
    iarray = 8 * i_unit + np.where((t > 20.4 * NS) & (t < 60.4 * NS), i_unit, 0.0)
    iarray = iarray + np.where((t > 100.3 * NS) & (t < 140.3 * NS), 6 * i_unit, 0.0)
    after = np.clip(t - 20.4 * NS, 0, None)
    vgon = 0.45 + np.where(t > 20.4 * NS, kick * np.exp(-after / (10 * NS)), 0.0)
    return {"time": t, "vin": np.full_like(t, vin), "therm8": therm, "up": up,
            "vgon": vgon, "iarray": iarray}


def test_unit_steps():
    unit = model.unit_steps(synthetic_unit(250e-6, 0.3e-3))
    check("unit current 250 uA", close(unit["i_unit_ua"], 250, 1))
    check("proportional units 6", close(unit["kp"], 6, 0.05))
    check("unit delay 0.1 ns", close(unit["t_unit_ns"], 0.1, 0.01))
    check("proportional delay 0.1 ns", close(unit["t_prop_ns"], 0.1, 0.01))
    check("VGON kick 0.3 mV", close(unit["vgon_kick_mv"], 0.3, 0.01))
    check("VGON recovery 10 ns", close(unit["tau_vgon_ns"], 10, 0.2))
    check("unit with a falling step fails", fails(model.unit_steps, synthetic_unit(-250e-6, 0.3e-3)))
    check("unit without a VGON kick fails", fails(model.unit_steps, synthetic_unit(250e-6, -0.3e-3)))


def main():
    print("model measurement tests", flush=True)
    test_figures()
    test_clock_to_therm()
    test_crossings()
    test_loop_timing()
    test_unit_steps()
    return finish()


if __name__ == "__main__":
    sys.exit(main())
