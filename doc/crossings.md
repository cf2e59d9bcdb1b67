# Crossing corners

The three corners of the specification pair slow transistors with cold and low supply, and fast
ones with hot and high supply. `make crossings` runs the comparator, timer and unit_bias benches,
and steady at 2 mA, once at six crossings of process, supply, temperature and the resistor and
capacitor corners. It is not part of CI. Every figure below is from one run of `make crossings`
on a clean clone of commit f206f8e (2026-12-26), with the comparator and the timer extracted from their drawn
layouts, the other analog blocks on their schematics, and no mismatch.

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
| ss_cold_1v98 | 0.520 | 0.66 | 782 | 127 |
| ff_hot_1v62 | 0.505 | 0.85 | 638 | 166 |
| ss_cold_low_rc | 1.215 | 1.77 | 681 | 105 |
| ff_hot_high_rc | 0.384 | 0.52 | 710 | 227 |
| sf | 0.506 | 0.88 | 644 | 98 |
| fs | 0.520 | 0.61 | 780 | 168 |

The decision at ss_cold_low_rc, 1.215 ns against 1.2 ns, misses as it does at ss_cold (1.220 ns in the CI run of commit 939256e),
with the same transistors and supply; it is listed in signoff/pending with decision_time. The
bench's fine ramp there now spans three coarse steps of 1.4 mV, so the trip is read where the
earlier bench had stopped (doc/failures.md).

## Timer and the period guard

The guard is the timer bench's second copy with a decision at once after each CLK rise, so its
period is the guard with the rise after it. The margin is the guard less the routed controller's
register path at the nearest kit Liberty corner.

| corner | timeout, ns | CLK low after a timeout, ns | guard, ns | controller clock high / low, ns | guard margin, ns |
|---|---|---|---|---|---|
| ss_cold_1v98 | 2.389 | 2.160 | 1.745 | 0.936 / 0.808 | 0.473 |
| ff_hot_1v62 | 2.267 | 2.187 | 1.861 | 0.847 / 1.014 | 1.240 |
| ss_cold_low_rc | 2.761 | 2.941 | 2.178 | 1.198 / 0.980 | 0.395 |
| ff_hot_high_rc | 2.630 | 2.087 | 1.866 | 0.864 / 1.002 | 1.373 |
| sf | 2.565 | 2.275 | 1.858 | 0.967 / 0.891 | 1.081 |
| fs | 2.150 | 2.087 | 1.728 | 0.838 / 0.889 | 0.951 |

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
| ss_cold_1v98 | -0.44 | 7.5 (7.5 / 7.3) | 1.745 | 3 / 5 | 31 | 1.739, 0.924 / 0.813 | 0.92 (+0.72) |
| ff_hot_1v62 | 1.33 | 11.4 (11.4 / 6.3) | 1.862 | 4 / 8 | 27 | 1.859, 0.839 / 1.018 | 1.79 (-0.03) |
| ss_cold_low_rc | 0.94 | 21.9 (21.5 / 20.5) | 2.162 | 3 / 8 | 10 | 2.121, 1.166 / 0.951 | 1.99 (+0.04) |
| ff_hot_high_rc | 0.27 | 10.8 (10.7 / 10.7) | 1.864 | 4 / 8 | 20 | 1.864, 0.855 / 1.007 | 0.88 (+0.89) |
| sf | 0.21 | 12.8 (12.8 / 12.5) | 1.859 | 3 / 6 | 20 | 1.855, 0.956 / 0.896 | 1.14 (+0.62) |
| fs | 0.06 | 11.5 (11.5 / 11.4) | 1.728 | 3 / 6 | 23 | 1.724, 0.828 / 0.895 | 1.16 (+0.47) |

Regulation, the loop period, the code's minimum and every controller clocking margin (against the
nearest kit Liberty corner) hold at every crossing. Two cases miss:

- Ripple at ss_cold_low_rc is 21.9 mV against 20 mV (21.5 / 20.5 mV in the two halves of the
  window; 20.7 mV over 600 ns in the run of commit 89c25fb). The low resistor corner shortens the
  guard to 2.16 ns while the integral path still takes 1.99 ns from CLK's rise to the moved unit,
  so the limit cycle spans five codes instead of four. It is listed in signoff/pending.
- The integral latency at ff_hot_1v62 is 0.03 ns over its margin. The cosimulated controller takes
  its delays by supply, so at 1.62 V it uses the ss_n40C_1v60 clock to THERM (1.66 ns) with fast
  transistors around it; the figure is pessimistic there, and the ripple is 11.4 mV in the first
  half of the window and 6.3 mV in the second. It is listed too.

## Timeout sweep

`make timeout-sweep` (not part of CI) steps the time of one decision across the timer's timeout in
31 steps of 20 ps, from 300 ps before the timeout to 300 ps after it, with the comparator's input
held 1 mV from VREF, the drawn timer extracted and the controller as the routed layout's cell
transistors. Each step is judged on the controller clock's narrowest phases, the code at each
later controller clock (at most one unit a clock, none moving without a clock, no THERM bit left
between 10 % and 90 % of VIN) and whether CLK rises again. Figures from one run on a clean clone
of commit f206f8e (2026-12-26; the same figures as the earlier runs on the circuit of commit
50d771f), schematic of the other analog blocks, no mismatch:

| corner | controller clock high / low, narrowest, ns | largest code change at one controller clock | bad steps | steps with no later CLK |
|---|---|---|---|---|
| tt | 0.843 / 0.916 | no later controller clock in the run; code unchanged | 0 of 31 | 0 |
| ss_cold | 1.268 / 1.137 | no later controller clock in the run; code held at 4 | 0 of 31 | 0 |
| ff_hot | 0.691 / 0.868 | 1 | 0 of 31 | 0 |

At tt and ss_cold each run ends before the controller clock that follows the timeout, so the code
change at that clock is not measured there; the code held still from the swept clock's settling to
the end of the run in every step, and CLK rose twice after each timeout.
