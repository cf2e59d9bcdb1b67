# imara-rail

imara-rail is a self-timed digital LDO for the serializer lanes of an optical-link transceiver on
SKY130. It holds a 1.4 V lane rail from an input of 1.62 to 1.98 V, from -40 to 125 C, for lane
loads of 0.5 to 4 mA with 1 ns steps, on 300 pF of on-chip MIM capacitance and nothing external.

A double-tail comparator compares VOUT with a 1.4 V reference. The NOR of its two outputs signals
that it has decided, and a reset-dominant latch then drops its clock; once the comparator has
reset and a period floor has passed, the clock rises again. The loop therefore runs as fast as the
comparator decides and resets. Each decision moves a thermometer-coded 32-unit PMOS pass array by
one unit (the integral path) and switches six more units directly from the latest decision (the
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
 │ latch, floor and timeout ramps,         │◀───────│ double-tail │    + 2.5 pF MIM at the pin
 │ timeout mask, CLK_CTL latch             │ OUTP/M └─────────────┘
 └───────▲─────────────────────────────────┘
         EN
```

## Results

Every figure below is from one `make test` run on a clean clone of commit 99c5938
(2026-12-25, 24 min on 8 cores; `SIGNOFF OPEN`, because every row that fails is listed in
signoff/pending). All figures are schematic: the blocks are simulated from their SPICE netlists
with estimated wire loads and no extracted layout. The controller is cosimulated, except in the
input-current row, where it runs as the kit's cell transistors.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| decision_time, 1 mV either sign | at most 1.2 ns | 0.417 | 1.005 | 0.330 | met |
| timeout | at most 4 ns | 2.050 | 3.171 | 1.577 | met |
| regulation_tt, mean VOUT - VREF at 2 mA | within 40 mV | -1.35 | | | met |
| regulation, 2 mA | within 40 mV | -1.35 | -0.91 | 2.72 | met |
| loop_period, 2 mA | at most 2.5 ns | 1.417 | 2.362 | 1.067 | met |
| ripple, 2 mA | at most 20 mV | 16.1 | 16.6 | 31.6 | missed at ff_hot (pending) |
| vout_error, 0.5 / 4 mA | within 40 mV | 2.39 / -0.74 | 1.83 / -1.47 | 6.33 / 2.15 | met |
| vout_error_mismatch, ten seeds, 0.5 / 4 mA | within 40 mV | -5.0 to 19.5 / -7.9 to 17.1 | | | met |
| stability, 0.5 / 4 mA | at most 40 mV | 10.5 / 20.0 | 9.6 / 8.7 | 13.6 / 15.7 | met |
| input_current, 1 mA | at most 400 uA | 475.8 | | | missed (pending) |
| undershoot, 1 to 4 mA in 1 ns, worst of three | at most 220 mV | 37.5 | 99.7 | 26.2 | met |
| undershoot_stretch | at most 160 mV | 37.5 | 99.7 | 26.2 | met (stretch) |
| recovery_stretch | at most 60 ns | 38.6 | 40.6 | 19.3 | met (stretch) |
| startup, 1 mA, from VOUT = 0 | at most 1000 ns | 135.1 | 148.6 | 133.4 | met |
| model_agreement, ctl_bench, ctl_reset, ctl_route, ctl_setup/hold_slow/fast | | | | | not built yet (pending) |

The project adds its own rows on the controller's clocking and the rearm after a timeout:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ctl_up_setup, UP before the controller clock | at least 0.361 ns | 0.707 | 1.133 | 0.522 | met |
| ctl_up_hold, UP after the controller clock | at least 0.154 ns | 0.626 | 1.076 | 0.482 | met |
| ctl_interval, shortest controller clock interval | at least 1.729 ns | | 2.160 | | met |
| ctl_pulse_low / ctl_pulse_high, narrowest controller clock phases | at least 0.82 ns | | 1.030 / 1.129 | | met |
| rearm_after_timeout, CLK low after a timeout | at least 0.5 ns | 1.059 | 1.625 | 0.801 | met |

Other figures of the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator trip point, mV | -0.16 | -0.37 | 0.49 |
| comparator energy a decision, fJ | 253 | 185 | 354 |
| completion to CLK falling / CLK falling to reset / reset to CLK rising, ns | 0.265 / 0.242 / 0.489 | 0.401 / 0.383 / 0.740 | 0.208 / 0.179 / 0.375 |
| CLK low after a timeout, ns | 1.06 | 1.62 | 0.80 |
| shortest controller clock interval at 2 mA, ns | 1.365 | 2.160 | 1.025 |
| narrowest controller clock high / low at 2 mA, ns | 0.710 / 0.655 | 1.129 / 1.030 | 0.532 / 0.491 |
| UP setup / hold at the controller clock at 2 mA, ns | 0.707 / 0.626 | 1.133 / 1.076 | 0.522 / 0.482 |

At tt and 1 mA the loop period is 1.389 ns and the controller draws 127.1 uA of the 475.8 uA.

## Blocks

| file | block | ports |
|---|---|---|
| cells/comparator.sp | double-tail comparator with its own clock buffer and 2.5 pF on VREF | CLK INP INM OUTP OUTM VIN VSS |
| cells/timer.sp | completion NOR, UP latch, rearm latch, floor and timeout ramps, timeout mask, CLK_CTL latch | OUTP OUTM EN CLK UP CLK_CTL RST_N VIN VSS |
| cells/unit_bias.sp | replica of twenty unit fingers held at VREF, amplifier and sink setting VGON, 43 pF on VGON | VIN VREF VGON VSS |
| cells/driver_row.sp | 32 unit gate drivers and the proportional driver, pulling on gates to VGON (generated by scripts/driver_row_gen.py) | THERM0..31 UP G0..31 GP VGON VIN VSS |
| cells/power_array.sp | 32 integral and 6 proportional pfet_01v8 units | G0..31 GP VIN VOUT |
| cells/cout.sp | 300.6 pF of cap_mim_m3_1 (generated by scripts/cout_gen.py) | VOUT VSS |
| cells/ldo_analog.sp | the analog level that wires the blocks | VIN VOUT VREF EN UP CLK_CTL RST_N THERM0..31 VSS |
| rtl/ldo_controller.sv | gated thermometer shift register on sky130_fd_sc_hd | clk rst_n up therm[31:0] |
| rtl/ldo_model.sv | real-number model of the analog blocks (ldo_analog_model) and the model with the controller (ldo_model) | vin vout vref en up clk_ctl rst_n therm[31:0] iload |

The comparator's OUTP is high when VOUT is below VREF, and UP = 1 turns one more unit on at the
next controller clock. EN low holds the clock low, clears the UP latch and resets the controller
to code 0. CLK_CTL falls at a decision and rises with the period floor's tap, so it samples a UP
that has been stable for a whole floor, its low phase is never shorter than the floor, and a
timeout gives no controller clock.

## Using the project

You need the tools of this machine: ngspice 45, Yosys with read_slang, OpenSTA (`sta`), Verilator,
Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3 with NumPy, a Python with the klayout module (`$PYTHON_EXE`), the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that
the project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that fails is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole circuit at tt, 2 mA, printing its figures |
| `make test` | builds everything, runs the controller bench and the measurement tests, and `signoff run` on signoff/comparator.toml, signoff/timer.toml and signoff/ldo.toml |
| `make layout`, `make layout-plot` | draws the comparator and the timer into build/layout with klayout.db, and plots them into doc/plots |
| `make kp-sweep` | the proportional-path sweep (KP_BENCH, KP_CORNER and KP_COUNTS select the bench, corner and counts; not part of CI) |
| `make crossings` | the comparator, timer and unit_bias benches and steady at 2 mA at six crossing corners (not part of CI; doc/crossings.md) |
| `make controller-test`, `make cosim-smoke` | the controller's own bench and a cosimulation smoke run |
| `make controller-reset` | the controller's reset test in Icarus, on the RTL and on the kit-cell netlist |
| `make ctl-bench` | the controller's self-checking closed-loop bench around the real-number model |
| `make ctl-flow` | the controller through the stock OpenROAD flow (sky130hd, 1.0 ns, slow and fast corners, 5 % derate) |
| `make model-sim PARAMS=FILE` | the real-number model on the three load steps, measured as the transistor step |
| `make model-phase`, `make model-load-sweep` | records on the model: undershoot against the step's phase, and 0.5 to 4 mA (doc/model_records.md; not part of CI) |
| `make datasheet RUN=... RUN_NAME=...` | the datasheet's results table and plots from a finished `signoff run` folder |

The benches in benches/ are plain ngspice decks that `signoff` runs at each corner; the whole-loop
decks write their waveforms and benches/measure.py turns them into figures over whole limit
cycles. The controller is cosimulated through d_cosim and Verilator, with its delays and edges
from OpenSTA at the bench's corner (rtl/controller_cosim.inc, generated); the quiescent bench uses
the controller synthesised to the kit's cells as transistors.

The `model` bench (benches/model.py) takes the real-number model's parameters from runs of the
drawn comparator and timer and of the unit bias, driver row and array at each corner, runs the
model and the transistors on the same load step and prints the difference. The datasheet is
doc/datasheet.md.

Design notes are in doc/design_review.rst (review findings and the runs that cover them) and
doc/failures.md (design failures met and their fixes); doc/attempts.md records the attempts on the
rows that are still open, and doc/crossings.md the crossing corners. The comparator's and the
timer's layouts are plotted in doc/plots.
