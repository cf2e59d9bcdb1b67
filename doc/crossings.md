# Crossing corners

The three corners of the specification pair slow transistors with cold and low supply, and fast
ones with hot and high supply. `make crossings` runs the comparator, timer and unit_bias benches,
and steady at 2 mA, once at six crossings of process, supply, temperature and the resistor and
capacitor corners. It is not part of CI. Every figure below is from one run of `make crossings`
on commit 5ae8e51 (2026-12-25, schematic netlists with estimated wire loads, no mismatch).

| corner | process | VIN | temperature | R and C | why |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | typical | strong pass unit at slow logic |
| ff_hot_1v62 | ff | 1.62 V | 125 C | typical | weak pass unit at fast logic |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low | shortest RC floor against the slowest controller path |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high | longest floor and timeout at the fastest transistors |
| sf | sf | 1.8 V | 27 C | typical | completion threshold against the balanced level |
| fs | fs | 1.8 V | 27 C | typical | completion threshold against the balanced level |

## Comparator and timer

| corner | decision, ns | trip point, mV | balanced level, mV | margin below completion, mV | timeout, ns | CLK low after a timeout, ns |
|---|---|---|---|---|---|---|
| ss_cold_1v98 | 0.398 | -0.83 | 768 | 143 | 2.060 | 0.828 |
| ff_hot_1v62 | 0.415 | -0.80 | 626 | 175 | 1.968 | 0.869 |
| ss_cold_low_rc | 0.945 | -0.21 | 669 | 129 | 2.232 | 0.974 |
| ff_hot_high_rc | 0.320 | -0.73 | 697 | 239 | 2.397 | 0.814 |
| sf | 0.392 | -1.11 | 639 | 102 | 2.231 | 0.809 |
| fs | 0.418 | -0.74 | 759 | 187 | 1.832 | 0.897 |

The decision time (at most 1.2 ns), the timeout (at most 4 ns) and the low time after a timeout
(at least 0.5 ns) hold at every crossing. The smallest margin of the completion threshold above
the latch's balanced level is 102 mV, at sf.

## Unit bias

| corner | unit current, mA | VGON, V | bias current, uA | phase margin, degrees | crossover, MHz | GP fall, ps | settled after the supply ramp, us |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 0.309 | 0.524 | 22.7 | 51.6 | 10.0 | 82 | 1.85 |
| ff_hot_1v62 | 0.256 | 0.265 | 21.9 | 73.4 | 0.47 | 84 | 2.78 |
| ss_cold_low_rc | 0.256 | 0.010 | 28.8 | loop saturated | | 73 | at ground before the ramp ends |
| ff_hot_high_rc | 0.238 | 0.967 | 20.3 | 77.7 | 2.61 | 131 | 3.13 |
| sf | 0.287 | 0.388 | 24.6 | 67.7 | 5.44 | 79 | 1.83 |
| fs | 0.286 | 0.540 | 20.7 | 75.1 | 2.56 | 99 | 2.08 |

The unit current stays within 0.19 to 0.31 mA at every crossing, closest to its upper bound at
ss_cold_1v98 (0.309 mA). At ss_cold_low_rc VGON sits at ground and the amplifier's loop is
saturated, as at ss_cold, so the unit carries what its full gate drive gives. VGON needs up to
3.1 us after the supply ramp to settle, so EN must be asserted at least 5 us after VIN is up.

## Steady at 2 mA

| corner | VOUT - VREF, mV | ripple, mV (first / second half) | period, ns | code min / max | cycles | controller clock interval, ns | controller clock high / low, ns |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | -1.06 | 12.4 (12.2 / 12.2) | 1.313 | 2 / 5 | 68 | 1.279 | 0.506 / 0.772 |
| ff_hot_1v62 | -0.54 | 9.0 (8.8 / 7.9) | 1.404 | 4 / 7 | 91 | 1.348 | 0.544 / 0.803 |
| ss_cold_low_rc | 0.18 | 23.2 (18.7 / 23.2) | 1.996 | 2 / 7 | 46 | 1.742 | 0.860 / 0.835 |
| ff_hot_high_rc | -0.95 | 7.4 (7.3 / 7.3) | 1.204 | 4 / 7 | 86 | 1.175 | 0.407 / 0.768 |
| sf | -1.08 | 13.6 (13.2 / 13.6) | 1.290 | 2 / 6 | 68 | 1.245 | 0.507 / 0.737 |
| fs | -0.85 | 14.1 (13.6 / 14.1) | 1.414 | 2 / 6 | 69 | 1.369 | 0.522 / 0.847 |

Regulation, the loop period and the code's minimum hold at every crossing. Two cases missed on
the schematic:

- Ripple at ss_cold_low_rc is 23.2 mV against 20 mV, and the second half of the window is
  larger than the first. The low resistor corner shortens the period floor, so the loop runs at
  2.0 ns instead of 2.2 ns and the controller's slow path is a larger share of each period; the
  limit cycle spans five codes instead of four. With the comparator and timer drawn and
  extracted, and the floor resistor at 75 um, one `signoff sim` of steady at this crossing on
  commit 16c9a28 gives a 2.318 ns period and 29.4 mV of ripple (24.3 / 29.4 mV). The floor
  resistor went back to 98 um, and the same run then gives 2.577 ns and 12.0 mV
  (doc/attempts.md), which meets the row.
- The controller clocking rows (ctl_interval, ctl_pulse_low and ctl_pulse_high) are bounded by the
  controller's timing at ss_n40C_1v60 and hold at ss_cold_low_rc (1.742, 0.835 and 0.860 ns,
  close to 1.729, 0.82 and 0.82 ns). At the other crossings the loop runs faster, so the
  intervals and pulses are shorter than those bounds, but the logic is faster too. They are
  judged below against the controller's OpenSTA figures (`make build/controller/sta_CORNER.txt`)
  at the nearest library corner of the kit: the register path for the interval and 1.3 times
  the flops' required pulse widths for the phases.

| crossing | library corner | interval, ns (bound) | high, ns (bound) | low, ns (bound) |
|---|---|---|---|---|
| ss_cold_1v98 | ss_n40C_1v76 | 1.279 (1.232) | 0.506 (0.494) | 0.772 (0.533) |
| ff_hot_1v62 | ff_100C_1v65 | 1.348 (0.596) | 0.544 (0.260) | 0.803 (0.234) |
| ss_cold_low_rc | ss_n40C_1v60 | 1.742 (1.729) | 0.860 (0.819) | 0.835 (0.819) |
| ff_hot_high_rc | ff_100C_1v95 | 1.175 (0.473) | 0.407 (0.208) | 0.768 (0.195) |
| sf | tt_025C_1v80 | 1.245 (0.751) | 0.507 (0.338) | 0.737 (0.338) |
| fs | tt_025C_1v80 | 1.369 (0.751) | 0.522 (0.338) | 0.847 (0.338) |

Every crossing meets its bound. The kit has no library at 1.98 V and -40 C for ss, at 125 C
for ff, or for sf and fs, so the nearest slower or typical library stands in: ss_n40C_1v76 is
slower than the logic at 1.98 V, and ff at 125 C is slower than at 100 C, where the two ff
crossings keep more than twice their bounds (not run at 125 C, which the kit does not give). The sf and fs bounds come from the typical library. The
closest case, ss_cold_1v98's high phase, has 12 ps of margin against a library that is slower
than the corner.
