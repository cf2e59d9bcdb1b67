# Crossing corners

The three corners of the specification pair slow transistors with cold and low supply, and fast
ones with hot and high supply. `make crossings` runs the comparator, timer and unit_bias benches,
and steady at 2 mA, once at six crossings of process, supply, temperature and the resistor and
capacitor corners. It is not part of CI. Every figure below is from one run of `make crossings`
on a clean clone of commit 2fe29ae (2026-12-26), with the comparator and the timer extracted from their drawn
layouts, the other analog blocks on their schematics, and no mismatch. Steady runs each crossing at
its own temperature. The two longer steady runs at ss_cold_low_rc alone are from one run of
`CROSSINGS_BENCHES="steady_10ps steady_low_rin" make crossings` on a clean clone of commit 95718b6
(2026-12-27), with the same netlists.

| corner | process | VIN | temperature | R and C | why |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | typical | strong pass unit at slow logic |
| ff_hot_1v62 | ff | 1.62 V | 125 C | typical | weak pass unit at fast logic |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low | shortest RC guard against the slowest controller path |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high | longest guard and timeout at the fastest transistors |
| sf | sf | 1.8 V | 27 C | typical | completion threshold against the balanced level |
| fs | fs | 1.8 V | 27 C | typical | completion threshold against the balanced level |

## Comparator

| corner | decision, ns | trip point, mV | balanced level, mV | margin below completion, mV |
|---|---|---|---|---|
| ss_cold_1v98 | 0.514 | 0.46 | 779 | 129 |
| ff_hot_1v62 | 0.502 | 0.66 | 636 | 168 |
| ss_cold_low_rc | 1.1997 | 1.87 | 676 | 110 |
| ff_hot_high_rc | 0.383 | 0.42 | 707 | 230 |
| sf | 0.500 | 0.54 | 644 | 98 |
| fs | 0.517 | 0.51 | 777 | 171 |

The decision holds at every crossing; at ss_cold_low_rc it is 1.1997 ns against 1.2 ns. The bench
clocks the comparator from the timer, so the decision read there changes with the timer: it was
1.215 ns on the timer of commit f206f8e.

## Timer and the period guard

The guard is the timer bench's second copy with a decision at once after each CLK rise, so its
period is the guard with the rise after it. The margin is the guard less the routed controller's
register path at the nearest kit Liberty corner.

| corner | timeout, ns | CLK low after a timeout, ns | guard, ns | controller clock high / low, ns | guard margin, ns |
|---|---|---|---|---|---|
| ss_cold_1v98 | 2.392 | 2.139 | 1.768 | 0.898 / 0.870 | 0.496 |
| ff_hot_1v62 | 2.272 | 2.212 | 1.936 | 0.836 / 1.100 | 1.314 |
| ss_cold_low_rc | 2.766 | 2.815 | 2.088 | 1.086 / 1.001 | 0.305 |
| ff_hot_high_rc | 2.633 | 2.075 | 1.930 | 0.863 / 1.067 | 1.438 |
| sf | 2.573 | 2.363 | 1.993 | 0.969 / 1.024 | 1.217 |
| fs | 2.153 | 2.046 | 1.730 | 0.800 / 0.930 | 0.953 |

The timeout (at most 4 ns), the low time after a timeout (at least 0.5 ns) and the guard against
the controller's register path hold at every crossing.

## Unit bias

| corner | unit current, mA | VGON, V | bias current, uA | phase margin, degrees | crossover, MHz | GP fall, ps | settled after the supply ramp, us |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 0.309 | 0.524 | 22.7 | 51.6 | 10.0 | 78 | 1.85 |
| ff_hot_1v62 | 0.256 | 0.265 | 21.9 | 73.4 | 0.47 | 79 | 2.78 |
| ss_cold_low_rc | 0.256 | 0.010 | 28.8 | loop saturated | | 68 | at ground before the ramp ends |
| ff_hot_high_rc | 0.238 | 0.967 | 20.3 | 77.7 | 2.61 | 123 | 3.13 |
| sf | 0.287 | 0.388 | 24.6 | 67.6 | 5.46 | 74 | 1.83 |
| fs | 0.286 | 0.540 | 20.7 | 75.1 | 2.56 | 94 | 2.08 |

VGON needs up to 3.1 us after the supply ramp to settle, so EN must be asserted at least 5 us after
VIN is up.

## Steady at 2 mA

Steady runs 420 ns and is measured over the whole limit cycles from 200 ns, as in CI.

| corner | VOUT - VREF, mV | ripple, mV (first / second half) | period, ns | code min / max | cycles | controller clock interval, high / low, ns | latency, ns (margin) |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | -0.53 | 7.4 (7.4 / 7.4) | 1.768 | 3 / 5 | 30 | 1.766, 0.887 / 0.874 | 0.91 (+0.75) |
| ff_hot_1v62 | 1.41 | 11.8 (11.8 / 6.4) | 1.937 | 4 / 8 | 26 | 1.934, 0.828 / 1.104 | 1.79 (+0.05) |
| ss_cold_low_rc | 1.31 | 19.9 (19.9 / 19.7) | 2.076 | 3 / 8 | 10 | 2.045, 1.062 / 0.974 | 1.99 (-0.04) |
| ff_hot_high_rc | 0.18 | 11.2 (11.1 / 11.1) | 1.930 | 4 / 8 | 20 | 1.929, 0.856 / 1.074 | 0.87 (+0.96) |
| sf | 0.25 | 13.7 (13.5 / 13.5) | 1.998 | 3 / 6 | 19 | 1.995, 0.964 / 1.029 | 1.13 (+0.76) |
| fs | 0.03 | 16.8 (16.8 / 11.3) | 1.730 | 2 / 7 | 18 | 1.726, 0.790 / 0.934 | 1.15 (+0.48) |

Two longer runs at ss_cold_low_rc, each to 600 ns and measured from 200 ns: steady_10ps is the
bench at a 10 ps largest step; steady_low_rin is the bench at its own 20 ps step with VIN through
0.1 Ohm and VOUT from 1.4 V.

| case | VOUT - VREF, mV | ripple, mV (first / second half) | period, ns | code min / max | cycles | controller clock interval, high / low, ns | latency, ns (margin) |
|---|---|---|---|---|---|---|---|
| steady_10ps | 1.24 | 19.99 (19.98 / 19.70) | 2.076 | 3 / 8 | 18 | 2.044, 1.059 / 0.974 | 1.98 (-0.04) |
| steady_low_rin | 2.37 | 32.44 (22.38 / 32.44) | 2.113 | 2 / 9 | 17 | 2.014, 1.029 / 0.973 | 2.00 (-0.07) |

Regulation, the mean loop period, the code's minimum and every controller clocking margin
(against the nearest kit Liberty corner) hold at every crossing and in both longer runs. The
ripple holds at every crossing except at ss_cold_low_rc, where a limit cycle that lands near the
comparator's trip point reaches 32.4 mV (not met, listed): there the decision is slow and
stretches its period, and VOUT falls for longer. Whether a run's limit cycle visits such points
hangs on the time step, the source resistance and the starting voltage. The integral latency
holds at every crossing but one: at ss_cold_low_rc it is 0.04 ns over its margin (0.07 ns in
steady_low_rin). The row keeps 0.1 ns between the integral path's time from CLK's rise to the
moved unit and the shortest steady period. The low resistor corner shortens the guard to 2.09 ns
(2.08 ns of mean period) while the integral path still takes 1.99 ns, which leaves less than
that; the guard runs 1.15 times longer at the high resistor corner than at the low one. The limit
cycle spans five codes there. Both misses are listed in signoff/pending.

## Timeout sweep

`make timeout-sweep` (not part of CI) steps the time of one decision across the timer's timeout in
31 steps of 20 ps, from 300 ps before the timeout to 300 ps after it, with the comparator's input
held 1 mV from VREF, the drawn timer extracted and the controller as the routed layout's cell
transistors. Each step is judged on the controller clock's narrowest phases, the code at each
later controller clock (at most one unit a clock, none moving without a clock, no THERM bit left
between 10 % and 90 % of VIN) and whether CLK rises again. Figures from one run on a clean clone
of commit 2fe29ae (2026-12-26), schematic of the other analog blocks, no mismatch:

| corner | controller clock high / low, narrowest, ns | largest code change at one controller clock | bad steps | steps with no later CLK |
|---|---|---|---|---|
| tt | 0.832 / 1.004 | no later controller clock in the run; code held at 4 | 0 of 31 | 0 |
| ss_cold | 1.193 / 1.196 | no later controller clock in the run; code held at 4 | 0 of 31 | 0 |
| ff_hot | 0.670 / 0.919 | 1 | 0 of 31 | 0 |

At tt and ss_cold each run ends before the controller clock that follows the timeout, so the code
change at that clock is not measured there; the code held still from the swept clock's settling to
the end of the run in every step, and CLK rose after each timeout three times at tt and twice at
ss_cold.
