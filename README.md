# imara-rail

imara-rail is a self-timed digital LDO for the serializer lanes of an optical-link transceiver on
SKY130. It holds a 1.4 V lane rail from an input of 1.62 to 1.98 V, from -40 to 125 C, for lane
loads of 0.5 to 4 mA with 1 ns steps, on 300 pF of on-chip MIM capacitance and nothing external.

A double-tail comparator compares VOUT with a 1.4 V reference. The NOR of its two outputs signals
that it has decided, and a reset-dominant latch then drops its clock; once the comparator has
reset and a period guard, started by the clock's previous rise, has run out, the clock rises
again. The loop therefore runs as fast as the comparator decides and resets, but never faster than
the guard, which keeps the controller's register path inside every period. Each decision moves a thermometer-coded 32-unit PMOS pass array by
one unit (the integral path) and switches five more units directly from the latest decision (the
proportional path), which damps the limit cycle. An on unit's gate is pulled to VGON, a level that
a replica of the unit sets, so a unit carries about 0.25 mA at every corner. A timeout forces a
rearm when a decision near the reference takes too long.

```
 VIN ─┬──────────────────────────┬──────────────────────┬───────────────┐
      │  ┌───────────┐  VGON  ┌──┴──────────┐ G[31:0] ┌─┴─────────────┐ │
      │  │ unit_bias │───────▶│ driver_row  │ GP ────▶│ power_array   │ │
      │  │ replica   │◀─ VREF └──▲────────▲─┘         │ 32 + 6 pfet   │ │
      │  └───────────┘           │        │           └──────┬────────┘ │
      │              THERM[31:0] │        │ UP (P path)      │ VOUT ────┼─▶ lane load
      │  ┌───────────────────────┴─┐      │                  ├─ cout 300 pF MIM
      │  │ controller (SV)         │      │                  │
      │  └──▲──────▲──────────────┘       │                  │
      │   UP│      │CLK_CTL, RST_N        │                  │
 ┌────┴─────┴──────┴──────────────────────┴┐  CLK   ┌───────┴─────┐
 │ timer: completion NOR, UP latch, rearm  │───────▶│ comparator  │◀── VREF 1.4 V
 │ latch, guard and timeout ramps,         │◀───────│ double-tail │    + 2.5 pF MIM at the pin
 │ timeout mask, CLK_CTL latch             │ OUTP/M └─────────────┘
 └───────▲─────────────────────────────────┘
         EN
```

## Results

Every figure below is from one `make test` run on a clean clone of commit 505546e (2026-12-27,
38 min on 8 cores and 246.0 core-minutes of user time, over the 150 allowed; the same benches
took 137.7 core-minutes in the run of commit 44ad56c on 2026-12-26; `SIGNOFF PASS` for the
comparator and the timer, `SIGNOFF OPEN` for the whole circuit, because every row that fails
there is listed in signoff/pending). Its extracted circuit is that of commit 2fe29ae, whose CI
run the pending reasons name, and its figures equal that run's row for row. The whole-circuit rows are extracted: the comparator and the timer are simulated
from their drawn and extracted layouts, the unit bias, driver row, pass array and output capacitor
from their schematics. The controller is cosimulated, except in the input-current row, where it
runs as the routed layout's kit-cell transistors with the routed wiring. The per-row table with its
sources is in doc/datasheet.md.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| decision_time, 1 mV either sign | at most 1.2 ns | 0.503 | 1.206 | 0.383 | missed at ss_cold (pending) |
| timeout | at most 4 ns | 2.329 | 3.780 | 1.759 | met |
| regulation_tt, mean VOUT - VREF at 2 mA | within 40 mV | 0.18 | | | met |
| regulation, 2 mA | within 40 mV | 0.18 | 0.74 | 1.61 | met |
| loop_period, 2 mA | at most 2.5 ns | 1.841 | 2.369 | 1.601 | met |
| loop_period_hot, 2 mA, ss_cold's transistors, R, C and 1.62 V at 125 C | at most 2.5 ns | | 2.406 | | met |
| ripple, 2 mA | at most 20 mV | 12.4 | 10.5 | 11.3 | met |
| vout_error, 0.5 / 4 mA | within 40 mV | 3.07 / 0.04 | 3.29 / 0.67 | 3.70 / 1.36 | met |
| vout_error_mismatch, ten seeds, 0.5 / 4 mA | within 40 mV | -16.8 to 18.7 / -19.0 to 15.9 | | | met |
| stability, 0.5 / 4 mA | at most 40 mV | 12.6 / 11.9 | 12.4 / 16.1 | 13.2 / 12.4 | met |
| input_current, 1 mA | at most 400 uA | 479.0 | | | missed (pending) |
| undershoot, 1 to 4 mA in 1 ns, worst of three | at most 220 mV | 99.4 | 105.1 | 86.9 | met |
| undershoot_stretch | at most 160 mV | 99.4 | 105.1 | 86.9 | met (stretch) |
| recovery_stretch, worst of the step bench's three step times | at most 60 ns | 60.7 | 47.3 | 58.4 | missed at tt; at ss_cold and ff_hot met at those three step times; a step landing elsewhere in the limit cycle can take longer than 60 ns (not met); stretch, gates nothing |
| startup, 1 mA, from VOUT = 0 | at most 1000 ns | 185.0 | 160.0 | 191.1 | met |
| model_agreement, undershoot of the model against the transistors | at most 25 mV | 3.1 | 6.3 | 2.1 | met |
| ctl_bench, failed checks (logic) | 0 | 0 | | | met |
| ctl_reset, unknown outputs after reset (logic) | 0 | 0 | | | met |
| ctl_route, routing and antenna violations (routed layout) | 0 | 0 | | | met |
| ctl_setup_slow / ctl_hold_slow, ss_n40C_1v60, 1.0 ns (routed layout) | at least 0 ns | -1.154 / 0.102 | | | setup missed (pending; the row itself errors in signoff, see below), hold met |
| ctl_setup_fast / ctl_hold_fast, ff_n40C_1v95, 1.0 ns (routed layout) | at least 0 ns | 0.367 / 0.054 | | | met |

The project adds its own rows on the controller's clocking at the loop's real clock, the period
guard, the rearm after a timeout, the comparator with mismatch, the unit current and the model.
Every clocking row is a margin in ns: the figure less the routed controller's own OpenSTA figure
(with its parasitics and the 5 % derate) at the kit Liberty corner nearest to the bench's corner,
and each must be at least 0.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ctl_up_setup / ctl_up_hold, UP about the controller clock, steady 2 mA | at least 0 ns | 0.978 / 0.461 | 0.342 / 1.118 | 0.934 / 0.330 | met |
| ctl_interval, shortest controller clock interval less the register path, steady 2 mA | at least 0 ns | 1.060 | 0.567 | 1.107 | met |
| ctl_pulse_low / ctl_pulse_high, narrowest phases less 1.3 times the required width, steady 2 mA | at least 0 ns | 0.610 / 0.524 | 0.258 / 0.478 | 0.672 / 0.496 | met |
| the same five through the three load steps (_step) | at least 0 ns | 0.957 / 0.423, 1.038, 0.610 / 0.502 | 0.335 / 0.832, 0.564, 0.256 / 0.441 | 0.932 / 0.296, 1.087, 0.671 / 0.475 | met |
| the same five through start-up (_startup) | at least 0 ns | 0.876 / 0.453, 1.037, 0.610 / 0.500 | 0.560 / 0.775, 0.564, 0.256 / 0.446 | 0.967 / 0.314, 1.087, 0.672 / 0.474 | met |
| integral_latency, shortest period less 0.1 ns less CLK's rise to the moved unit, steady 2 mA | at least 0 ns | 0.603 | 0.268 | 0.638 | met |
| guard_register_path, the guard alone less the register path | at least 0 ns | 1.061 | 0.613 | 1.107 | met |
| guard_pulse_high / guard_pulse_low, controller clock phases with the guard alone | at least 0 ns | 0.534 / 0.605 | 0.492 / 0.290 | 0.502 / 0.668 | met |
| rearm_after_timeout, CLK low after a timeout | at least 0.5 ns | 2.173 | 3.166 | 1.779 | met |
| trip_point_mismatch, ten seeds | within 30 mV | -19.3 to 15.2 | -18.7 to 25.3 | -18.7 to 13.0 | met |
| balanced_margin_mismatch, ten seeds | at least 50 mV | 80.4 to 176.6 | 37.6 to 153.8 | 171.4 to 271.5 | missed at ss_cold (pending) |
| decision_time_mismatch, ten seeds | at most 1.2 ns | 0.491 to 0.537 | 1.121 to 1.270 | 0.375 to 0.405 | missed at ss_cold (pending) |
| unit_current (schematic) | 0.19 to 0.31 mA | 0.286 | 0.254 | 0.296 | met |
| vgon_movement, through the step bench | at most 10 mV | 11.1 | 8.4 | 15.0 | missed at tt and ff_hot (pending) |
| code_min, 2 mA | at least 1 | 3 | 4 | 3 | met |
| model_unit_current (model) | 190 to 310 uA | 284.4 | 250.9 | 293.4 | met |

ctl_setup_slow is out of reach in the locked limits, with three recorded attempts. signoff reads
each entry of that row's out_of_reach list as the path of a record file, finds no file named
"attempt 1, stock flow settings ..." and stops the row with an error before judging it, so the row
stands in signoff/pending with a reason that starts with 'tool:'; ctl_flow's own figure, -1.154 ns,
stands in.

The drawn comparator alone (signoff/comparator.toml, timer as schematic) decides in 0.464 / 1.123 /
0.356 ns at tt / ss_cold / ff_hot, and the drawn timer alone times out in 2.333 / 3.787 / 1.762 ns;
both pass DRC in KLayout and Magic and match in netgen. signoff's drc runs the kit's KLayout deck,
which holds no rule for the implants' enclosure of diffusion and tap (n/psd.5a and 5b), so
`make layout-check` checks those on both drawn blocks: none short. The five planted faults are caught: the
swapped comparator inputs and the joined timer clock gates by LVS, the standard-threshold latch by
the comparator's decision time, the unit bias reference slip by the model's unit current and the
synchronous controller reset by the reset test; a sixth, an implant drawn short in the comparator's
latch, is caught by the test of `make layout-check` (tests/test_implant_enclosure.py).

Other figures of the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model decision time at 1 mV / transistors at 1 mV about VREF, ns | 0.414 / 0.495 | 1.326 / 1.340 | 0.291 / 0.371 |
| model undershoot / transistor undershoot, worst of three steps, mV | 96.3 / 99.4 | 98.8 / 105.1 | 89.0 / 86.9 |
| model loop period before the first step, ns | 1.840 | 2.380 | 1.601 |

At tt and 1 mA the loop period is 1.840 ns, and the 479.0 uA divide into the controller 108.3,
timer 247.0, comparator 90.2, unit_bias 22.5 and driver row 11.0 uA. The timer's share is the
period guard's two RC ramps, precharged and discharged every period, and its latches.

## Blocks

| file | block | ports |
|---|---|---|
| cells/comparator.sp | double-tail comparator with its own clock buffer and 2.5 pF on VREF | CLK INP INM OUTP OUTM VIN VSS |
| cells/timer.sp | completion NOR, UP latch, rearm latch, period guard, timeout ramp, timeout mask, CLK_CTL latch | OUTP OUTM EN CLK UP CLK_CTL RST_N VIN VSS |
| cells/unit_bias.sp | replica of twenty unit fingers held at VREF, amplifier and sink setting VGON, 43 pF on VGON | VIN VREF VGON VSS |
| cells/driver_row.sp | 32 unit gate drivers and the proportional driver, pulling on gates to VGON (generated by scripts/driver_row_gen.py) | THERM0..31 UP G0..31 GP VGON VIN VSS |
| cells/power_array.sp | 32 integral and 5 proportional pfet_01v8 units | G0..31 GP VIN VOUT |
| cells/cout.sp | 300.6 pF of cap_mim_m3_1 (generated by scripts/cout_gen.py) | VOUT VSS |
| cells/ldo_analog.sp | the analog level that wires the blocks | VIN VOUT VREF EN UP CLK_CTL RST_N THERM0..31 VSS |
| rtl/ldo_controller.sv | gated thermometer shift register on sky130_fd_sc_hd | clk rst_n up therm[31:0] |
| rtl/ldo_model.sv | real-number model of the analog blocks (ldo_analog_model) and the model with the controller (ldo_model) | vin vout vref en up clk_ctl rst_n therm[31:0] iload |

The comparator's OUTP is high when VOUT is below VREF, and UP = 1 turns one more unit on at the
next controller clock. EN low holds the clock low, clears the UP latch and resets the controller
to code 0. CLK_CTL rises with CLK and falls at the guard's mid point, so its interval is the loop
period, it samples the UP of the decision before, which has been stable through the comparator's
reset, and neither edge is set by a decision. A timeout gives no controller clock in the next
period, and restarts the guard, so CLK stays low for a whole guard.

## Using the project

You need the tools of this machine: ngspice 45, Yosys with read_slang, OpenSTA (`sta`), Verilator,
Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3 with NumPy, a Python with the klayout module (`$PYTHON_EXE`), the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that
the project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that fails is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the controller (its flow included) and the layouts, and runs the whole circuit at tt, 2 mA, printing its figures and judging each row against tt's own bounds |
| `make test` | builds everything, checks the drawn blocks' implant enclosure, runs the controller bench and the measurement tests, and `signoff run` on signoff/comparator.toml, signoff/timer.toml and signoff/ldo.toml |
| `make layout`, `make layout-plot` | draws the comparator and the timer into build/layout with klayout.db, and plots them into doc/plots |
| `make layout-check` | draws the layouts and checks the kit's implant enclosure of diffusion and tap, 0.125 um (n/psd.5a and 5b, except butting edges), in each; it prints each shortfall with its figure and place, and fails on any |
| `make kp-sweep` | the proportional-path sweep, four to seven units by default (KP_BENCH, KP_CORNER and KP_COUNTS select the bench, corner and counts; a count that gives no figures fails it; not part of CI) |
| `make crossings` | the comparator, timer and unit_bias benches and steady at 2 mA at six crossing corners, and two steady runs to 600 ns at ss_cold_low_rc (one at a 10 ps largest step, one with VIN through 0.1 Ohm and VOUT from 1.4 V), on the drawn comparator and timer; CROSSINGS_BENCHES selects the benches, and a missed row makes it fail (not part of CI; doc/crossings.md) |
| `make timeout-sweep` | a decision stepped across the timer's timeout at tt, ss_cold and ff_hot, on the drawn timer with the controller as the routed layout's cell transistors (TIMEOUT_CORNERS selects the corners; not part of CI; doc/crossings.md) |
| `make controller-test`, `make cosim-smoke` | the controller's own bench and a cosimulation smoke run |
| `make controller-reset` | the controller's reset test in Icarus, on the RTL and on the kit-cell netlist |
| `make ctl-bench` | the controller's self-checking closed-loop bench around the real-number model |
| `make ctl-flow` | the controller through the stock OpenROAD flow (sky130hd, 1.0 ns, slow and fast corners, 5 % derate), printing the routed register path and clock to THERM as well |
| `make model-sim PARAMS=FILE` | the real-number model on the three load steps, measured as the transistor step |
| `make model-phase`, `make model-load-sweep` | records on the model: undershoot against the step's phase, and 0.5 to 4 mA (doc/model_records.md; not part of CI) |
| `make datasheet RUN=... RUN_NAME=...` | the datasheet's results table and plots from a finished `signoff run` folder |

The benches in benches/ are plain ngspice decks that `signoff` runs at each corner; the whole-loop
decks write their waveforms and benches/measure.py turns them into figures over whole limit
cycles. `make controller` puts the controller through the stock flow and times the routed netlist
with its parasitics and the 5 % derate at five kit Liberty corners (build/controller/sta_*.txt).
The controller is cosimulated through d_cosim and Verilator, with its delays and edges from that
timing at the bench's corner (rtl/controller_cosim.inc, generated); the quiescent bench and the
timeout sweep use the routed netlist's kit cells as transistors, with the routed wiring. The
controller clock's rows are margins against the same timing at the kit corner nearest to the
bench's corner.

The `model` bench (benches/model.py) takes the real-number model's parameters from runs of the
drawn comparator and timer and of the unit bias, driver row and array at each corner, runs the
model and the transistors on the same load step and prints the difference; the `model_params`
bench runs the same block runs alone and carries the model's unit current and its planted fault. The datasheet is
doc/datasheet.md.

Design notes are in doc/design_review.rst (review findings and the runs that cover them) and
doc/failures.md (design failures met and their fixes); doc/attempts.md records the attempts on the
rows that are still open, and doc/crossings.md the crossing corners. The comparator's and the
timer's layouts are plotted in doc/plots.
