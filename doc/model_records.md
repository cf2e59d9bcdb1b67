# Real-number model and its records

The real-number model (rtl/ldo_model.sv) stands in for the analog level in the same loop as the
controller's RTL. Each loop cycle samples VOUT against VREF as CLK rises and takes its decision
time from the double-tail equations of "Delay estimation and measurement circuit for a high-speed
CMOS clocked comparator" (section II): a linear preamplification time set by C_D, g_m6,7, I_M2,3
and I_M10,11, and a regeneration time logarithmic in the output difference that the overdrive
leaves at its end. The timer's delays then place UP, the fall of CLK and the comparator's reset;
the period guard runs from CLK's rise, and CLK rises again t_rise after the later of the guard
(t_guard) and the comparator's reset. The controller clock rises t_ctl after CLK's rise when the
period before decided and falls at the guard's mid point (t_mid), and the thermometer code reaches
the pass units a fixed delay after it. After a timeout CLK stays low for t_restart, a whole guard. The output node is integrated in 5 ps steps on the 300 pF.

The printed form of the linear-time equation does not balance in units, so the model uses the
root of its own integral, C_load Vo(t) = -b t + g_m6,7 I_M2,3 t^2 / (2 C_D) with
b = g_m6,7 VDD - I_M10,11, at Vo = V_thn. A decision that would not end before the timeout (an
overdrive of exactly zero) forces CLK low at the timeout, holds UP and the code, and gives no
controller clock edge.

## Running it

You run the load step of the transistor bench (three 1 to 4 mA steps in 1 ns, 131.7 ns apart,
from 180 ns) on a parameter file and measure it with the transistor step's own measurement:

```
make model-sim PARAMS=tests/cases/model_tt.params
```

which builds build/model/bench with Icarus and runs

```
vvp -n build/model/bench +params=FILE +table=TABLE
python3 benches/measure.py step --file TABLE
```

The bench prints `t_decide_ns` (the decision time at 1 mV from the equations), `period_ns` (the
mean CLK period over the 80 ns before the first step) and `timeouts`. Its table holds one row every
20 ps with the columns `time vin vout iload code up clk` in seconds, volts and amperes.

| plusarg | default | use |
|---|---|---|
| `+params=FILE` | none | parameter file, required |
| `+table=FILE` | none | table to write |
| `+mode=` | `step` | `step`, `steady` (a constant load) or `startup` (VOUT from 0, 1 mA) |
| `+iload=A` | 2e-3 | load of the steady and start-up runs |
| `+stop=S` | 530e-9, 600e-9 | end of the run (step, other modes) |
| `+t1=S`, `+steps=N` | 180e-9, 3 | first step and number of steps |

The steady and start-up tables add the columns `vref en therm0` to `therm31`, so that
`benches/measure.py steady` and `startup` read them too. The steady runs measure the period over
the second half of the run.

A parameter file holds `name = value` lines, with `#` starting a comment. Every one of the 28
names below must be given exactly once, and the model stops with an error that names a missing
or unknown parameter, or the line that does not parse.

| group | names |
|---|---|
| supply | `vdd_v vref_v` |
| comparator | `c_d_ff i_m23_ua gm_m23_us gm_m67_us i_m1011_ua c_load_ff v_thn_v gm_latch_us v_logic_v t_done_ns` |
| timer | `t_up_ns t_rearm_ns t_reset_ns t_floor_ns t_rise_ns t_ctl_ns t_therm_ns t_timeout_ns` |
| pass array | `i_unit_ua di_dvout_ua_per_v di_dvgon_ua_per_v vgon_kick_mv tau_vgon_ns kp units c_out_pf` |

tests/cases/model_tt.params holds representative typical figures for tests. It is not the
result of a corner's block runs, so no figure below stands for the transistors.

## Controller bench

`benches/ctl_bench.sh` runs the controller's RTL around the model (tests/ctl/ldo_model_tb.sv) on
tests/cases/model_tt.params and prints `failures = N`. It checks the equations against figures
worked by hand, the reset state before enable and with EN low, the climb of one unit a controller
clock from enable, start-up and restart within 1 us, regulation at 1 mA and at 4 mA after each load
step, undershoot and overshoot within 220 mV, a run of timeouts with VOUT held at VREF, the code
resting on 0 under a current pushed into VOUT and on 32 under 12 mA, and every cycle's length
against its decision time and the timer's delays. Throughout the run, every code change must be
one unit in UP's direction at a controller clock, with at most one change a completion. It also
runs the model on three broken parameter files and a missing one, which must be refused.

## Records

All figures are model figures, from tests/cases/model_tt.params, on the sources of commit f9ba58e.

### Load step

`make model-sim`:

| figure | step 1 | step 2 | step 3 |
|---|---|---|---|
| undershoot, mV | 63.9 | 56.5 | 51.1 |
| recovery to 20 mV, ns | 46.5 | 40.2 | 54.2 |

The decision time at 1 mV is 0.448 ns and the loop period before the first step 1.443 ns.
`benches/ctl_bench.sh` gives `failures = 0` (39 checks in the loop and four refusals).

### Step phase

`make model-phase` moves the start of a single step across one loop period in ten points.

| phase, ns | step start, ns | undershoot, mV | recovery, ns |
|---|---|---|---|
| 0.000 | 180.000 | 63.9 | 46.5 |
| 0.144 | 180.144 | 62.7 | 39.1 |
| 0.289 | 180.289 | 61.5 | 39.4 |
| 0.433 | 180.433 | 60.3 | 39.4 |
| 0.577 | 180.577 | 59.0 | 39.4 |
| 0.721 | 180.721 | 57.9 | 39.5 |
| 0.866 | 180.866 | 56.7 | 40.2 |
| 1.010 | 181.010 | 55.7 | 40.3 |
| 1.154 | 181.154 | 55.0 | 40.2 |
| 1.299 | 181.299 | 79.2 | 55.0 |

The limit cycle spans several loop periods, so the last point does not join the first. There the
step lands as the limit cycle turns down, and the decisions already taken run the code from 2 to 0
before it climbs (from 2 to 1 at 1.154 ns), which costs about 24 mV.

### Steady load

`make model-load-sweep`, each load held to 800 ns and measured from 300 ns:

| load, mA | mean error, mV | ripple, mV pp | period, ns | code |
|---|---|---|---|---|
| 0.5 | 2.80 | 12.25 | 1.428 | 0 to 2 |
| 1.0 | -0.97 | 6.04 | 1.444 | 0 to 2 |
| 1.5 | -1.04 | 6.08 | 1.448 | 2 to 4 |
| 2.0 | -1.05 | 6.17 | 1.452 | 4 to 6 |
| 2.5 | -0.01 | 13.07 | 1.433 | 5 to 9 |
| 3.0 | -0.03 | 12.76 | 1.431 | 7 to 11 |
| 3.5 | -0.03 | 13.10 | 1.433 | 9 to 13 |
| 4.0 | 0.01 | 13.21 | 1.434 | 11 to 15 |

At 0.5 and 1 mA the code reaches 0, and the proportional units carry most of the load.

## Records on the corners' block runs

These runs take the parameter files that the `model` bench wrote at tt and ss_cold
(`signoff sim signoff/ldo.toml model`, sources of commit 6dbe7cf, comparator and timer extracted).
All figures are model figures.

### Step phase

`make model-phase PARAMS=...`, ten points across one loop period:

| corner | undershoot across the period, mV | transistor step, worst of three, mV |
|---|---|---|
| tt | 35.9 to 47.2 | 74.3 |
| ss_cold | 71.1 to 84.7 | 60.1 |

The transistor figure depends on where in the limit cycle each step lands. The same ss_cold deck
run with more nodes saved gave 80.7 / 86.5 / 60.9 mV where the model bench's run gave 60.1 / 60.1 /
53.9 mV, so a period's sweep at one limit-cycle position does not bound it.

### Steady load

`make model-load-sweep PARAMS=...`, each load held to 800 ns and measured from 300 ns:

| load, mA | tt mean error, mV | tt ripple, mV pp | tt period, ns | ss_cold mean error, mV | ss_cold ripple, mV pp | ss_cold period, ns |
|---|---|---|---|---|---|---|
| 0.5 | 0.69 | 6.20 | 1.561 | 6.97 | 18.71 | 2.766 |
| 1.0 | 1.18 | 15.53 | 1.539 | -0.42 | 10.44 | 2.892 |
| 1.5 | -0.23 | 11.74 | 1.543 | -0.54 | 10.48 | 2.900 |
| 2.0 | -0.05 | 14.91 | 1.542 | -0.63 | 10.51 | 2.910 |
| 2.5 | -0.36 | 7.08 | 1.548 | -0.68 | 10.61 | 2.920 |
| 3.0 | -0.12 | 11.52 | 1.547 | -0.63 | 11.19 | 2.938 |
| 3.5 | -0.12 | 12.89 | 1.541 | -0.09 | 22.02 | 2.890 |
| 4.0 | -0.01 | 12.28 | 1.544 | -0.20 | 22.67 | 2.885 |

At ss_cold the model's period at 2 mA (2.91 ns) and ripple (10.5 mV) sit close to the
transistors' 2.83 ns and 10.4 mV, and its 22.7 mV at 4 mA close to their 23.2 mV (steady bench,
comparator and timer extracted, CI run of commit 8ca4487). At tt the model's ripple at 2 mA is
14.9 mV against the transistors' 17.6 mV.

## Model on the period guard

The model follows the timer's period guard: t_floor_ns is gone, t_guard_ns, t_mid_ns and
t_restart_ns are new, and t_ctl_ns (CLK's rise to CLK_CTL's rise) and t_rise_ns (the later of the
guard latch gok and done_n to CLK's rise) have new meanings. benches/model/timing.sp probes only
the ports and the drawn timer's labelled nets done_n and gok. The model refuses a parameter file
in which t_ctl_ns, t_mid_ns and t_guard_ns do not rise in that order or t_mid_ns is not below
t_timeout_ns, and the controller bench refuses tests/cases/model_order.params for it.

On the timer's schematic (`signoff sim` of the model bench on commit e8e4133, comparator extracted,
six proportional units), the model's and the transistors' worst undershoot of three steps were
68.2 / 76.5 mV at tt (8.3 mV apart), 55.8 / 81.3 mV at ss_cold (25.5 mV) and 79.7 / 72.7 mV at
ff_hot (7.0 mV); the model's loop period at 1 mV was 1.774 / 2.237 / 1.748 ns beside the
transistors' 1.773 / 2.232 / 1.747 ns. Moving the step across one loop period moved the model's
undershoot over 50 to 78 mV at tt, 42 to 63 mV at ss_cold and 55 to 88 mV at ff_hot, so the ss_cold
transistor figure lay outside the model's whole range there. The figures on the drawn timer are in
the README's results table (the model bench of the last CI run), and rtl/model_params holds that
run's parameters.
