# Recorded attempts on unmet rows

Each attempt names the change, the run and its figure. All figures are schematic, from
`signoff sim signoff/ldo.toml steady` (or `quiescent`) at the corner given, with no mismatch.

## Ripple at 2 mA (specification: 20 mV peak to peak)

A pass unit carries about 0.25 mA at ss_cold but about 0.7 mA at tt and 1 mA at ff_hot, because the
array is sized for 16 units to carry 4 mA at 1.62 V and -40 C. One unit of the integral path is
therefore worth three to four times more current at tt and ff_hot, and the loop's latency from
the comparator's sampling edge to the new current is about 1.3 loop periods. The limit cycle of the
two integrators (the code and the 300 pF) then swings the code over three to six units.

| # | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | proportional path swept from one to five units (``make kp-sweep``, tt): 74, 61, 31, 27, 30 mV; four units kept | 27.2 mV | 16.2 mV | 31.9 mV |
| 2 | controller clock taken when the comparator has reset instead of at the floor tap (0.7 ns less latency), floor run during the comparator's reset (shorter period) | 24.3 mV | 29.6 mV | 36.5 mV |
| 3 | controller rebuilt on reset flops with a look-ahead enable: clock to THERM 1.0 to 0.68 ns at tt, 2.23 to 1.40 ns at ss; comparator 0.1 ns faster | 25.1 mV | 24.0 mV | 35.6 mV |
| 4 | UP gated into the controller per group, so the timer's UP drives 25 fF instead of 172 fF and the proportional path switches sooner after a decision | 12.7 mV | 13.0 mV | 23.7 mV |
| 5 | controller clock raised with the floor tap again, so its low phase always holds a floor (review R5); 0.4 ns more integral latency (the `make test` run of the README gives the same figures) | 16.1 mV | 16.6 mV | 31.6 mV |

A second sweep of the proportional path after attempt 4 gave, for two to six units, 34.9 / 25.3 /
12.7 / 10.7 mV at tt, 33.0 / 22.5 / 23.7 / 23.3 / 33.8 mV at ff_hot, and for four and five units
13.0 / 22.3 mV at ss_cold and 13.7 / 18.7 mV at ff_hot and 0.5 mA, so four units stay.

After attempt 5 the analysis pointed to a unit's current that depends less on the corner.

| # | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 6 | on-gate level VGON from unit_bias, so a unit carries 0.254 / 0.286 / 0.296 mA at ss_cold / tt / ff_hot; four proportional units; steady run to 800 ns and measured over every whole cycle after 300 ns | 15.4 mV | 16.8 mV | 14.8 mV |
| 7 | six proportional units, chosen by the sweep below; proportional driver 1.5 times wider | 13.8 mV | 18.0 mV | 12.6 mV |

The proportional sweep with unit_bias in place (``scripts/kp_sweep.sh``, schematic, 2 mA for
steady):

| units | steady tt | steady ss_cold | steady ff_hot | step tt | step ss_cold | step ff_hot |
|---|---|---|---|---|---|---|
| 4 | 15.4 mV | 16.8 mV | 14.8 mV | rings past the 70 ns step | not run | rings past the 70 ns step |
| 6 | 13.8 mV | 18.0 mV | 12.6 mV | 53.8 mV, 36.4 ns | 66.8 mV, 52.3 ns | 44.2 mV, 24.0 ns |
| 8 | 14.7 mV | 23.0 mV | 16.3 mV | not run | 57.2 mV, 26.9 ns | 44.1 mV, 14.1 ns |

Step figures are the worst undershoot and recovery of three steps. Four units leave VOUT still
outside ±20 mV of its final value when a 70 ns step is released at tt and ff_hot, because with
0.25 mA units the proportional path no longer damps the two integrators; eight miss the ripple at
ss_cold. Six units are kept.

## Input current at 1 mA, tt (specification: 400 uA)

| # | change | iq_ua | period |
|---|---|---|---|
| 1 | first whole circuit, controller as cell transistors (115.7 uA of it) | 542.3 | 1.45 ns |
| 2 | comparator's latch started one gate after its preamplifier, clock buffer removed (377 to 253 fJ a decision at tt); controller on reset flops (122.0 uA of it) | 521.7 | 1.38 ns |
| 3 | UP gated per group and a two-level clock gate in the controller (UP load 172 to 25 fF, CLK_CTL 40 to 11 fF; 129.1 uA of it) | 480.1 | 1.39 ns |
| 3 | the same in the `make test` run of the README, with the timer's controller clock raised at the floor tap (127.1 uA of it) | 475.8 | 1.39 ns |
| 4 | timer rebuilt for half the energy a cycle (completion NOR drives the rearm gate directly, ramps on high-resistance poly with a gate-oxide floor capacitor); unit_bias in place, so the code moves every cycle at 1 mA instead of resting at 0; each block read in its own supply strap: controller 165.8, timer 127.7, comparator 96.5, unit_bias 22.4, driver row 8.3 uA | 420.7 | 1.33 ns |
| 5 | comparator and timer drawn and extracted (timer folded to 67 fF of wiring); loop period 1.51 ns: controller 129.5, timer 150.0, comparator 109.0, unit_bias 22.5, driver row 13.0 uA | 424.1 | 1.51 ns |

The controller's share rose from 127 to 166 uA between attempts 3 and 4 although it was not
changed. With the pass unit at 0.62 mA the code rested at 0 at 1 mA and the controller clocked
almost nothing; with the unit held at about 0.29 mA the code moves by one at nearly every loop
period, so 166 uA is the controller's real cost at this period. The timer is 18 uA over its
110 uA budget and the comparator 6.5 uA over its 90 uA budget; the rest of the gap is the
controller's, which the next issue's controller flow can address by clocking fewer flops a cycle.

## VGON movement through the step bench (project row: 10 mV)

VGON is the on-gate level from unit_bias. Every unit that turns on discharges its gate into VGON,
so switching pushes VGON up, and the amplifier's sink must take the charge back. In the step
bench VGON rises about 10 mV over the first 80 ns after EN, as the driver row starts to switch,
settles slowly, and then falls by about as much during each 1 to 4 mA step. Figures are schematic,
from `signoff sim signoff/ldo.toml step`.

| # | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | 43 pF of MIM on VGON, sink driven far beyond its bias by the amplifier, four proportional units | 10.3 mV | not run | 10.5 mV |
| 2 | six proportional units (chosen for the step's damping and the ripple, doc/attempts.md above) | 12.1 mV | 15.4 mV | 14.5 mV |
| 3 | lag capacitor 0.65 to 0.26 pF, so the lag zero's slow tail settles in about 1 us instead of 2.5 us (phase margin 63 degrees at tt, 70 at ff_hot) | not run | not run | 15.9 mV |

Attempt 3 was not kept. The movement is set by how far the sink's current must rise to carry
the driver row's average charge (about 45 uA at ff_hot with six units, against a 12 uA standing
sink) and by the amplifier's mid-band gain, which the lag network holds down for phase margin.
Holding 10 mV needs more mid-band gain from VGON to the sink (a cascoded or second-stage
amplifier) at the same standing current, since input current is also open. The row stays
pending with 14.5 mV at ff_hot.

## Decision time and loop period at ss_cold with the blocks drawn (specification: 1.2 and 2.5 ns)

On the schematic the decision takes 1.004 ns and the period at 2 mA is 2.23 ns at ss_cold. Both
rows are run on the extracted comparator and timer. The decision time runs from the clock edge to
the completion NOR's output, so it holds the comparator, the timer's input gates and the NOR.
Figures are from `signoff sim signoff/ldo.toml comparator` and `steady --at iload=2m` at ss_cold,
no mismatch.

| # | change | decision | period |
|---|---|---|---|
| 1 | comparator drawn, first timer on its schematic with wire estimates | 1.173 ns | 2.50 ns |
| 2 | timer's NOR and UP-latch input devices halved (schematic timer) | 1.032 ns | not run |
| 3 | timer drawn as one gate row under a channel, OUTP and OUTM through the channel (97 fF of wiring in all) | 1.47 ns | not run |
| 4 | OUTP and OUTM kept out of the channel, both OUTM fingers on one done_n drain | 1.262 ns | 3.02 ns |
| 5 | timer folded into two rows with in-row tracks (67 fF), floor resistor 98 to 75 um, NOR pull-downs 0.42 to 0.44 um | 1.230 ns | 2.68 ns |
| 6 | floor resistor back to 98 um, for the ripple at the low-RC crossing (below) | 1.230 ns | 2.83 ns |

With mismatch (ten seeds) the decision at ss_cold spreads by a standard deviation of about
0.06 ns around the nominal figure. The slower side is the decision at 1 mV below the trip point,
about 0.07 ns slower than the other; the OUTP and OUTM loads and the NOR's series node set it,
and with no timer wiring at all it is 1.16 ns. Wider NOR pull-downs speed it but lower the NOR's
threshold toward the latch's balanced level (103 mV of margin at 0.47 um, 78 mV at 0.6 um,
against 116 mV at 0.44 um). The period is about the decision plus the clock's fall, the
comparator's reset and the rearm. A shorter floor would shorten it, but one trial layout that ran
at 2.50 ns settled into a wider limit cycle at ss_cold (code span 4, 23.5 mV of ripple against
20 mV): the controller's clock-to-THERM path at ss is 1.4 to 2.2 ns, so below about 2.6 ns the
integral path's latency grows toward two periods. With the floor at 75 um the ripple at ss_cold is 10.1 mV and the
controller clock's phases keep their margin (low 1.18 ns, high 1.30 ns, interval 2.48 ns), but at
the ss_cold_low_rc crossing the same effect returns (below), so the floor went back to 98 um. Meeting both rows needs a faster comparator latch or a faster
controller path at ss; they stay pending. Attempt 6 gave back 0.15 ns of period for the ripple at
the ss_cold_low_rc crossing, which is part of the specification's range too.

## Completion threshold above the balanced level with mismatch (project row: 50 mV)

Ten seeds at ss_cold on the extracted blocks, from `signoff sim signoff/ldo.toml comparator
--samples 10`. The completion NOR's threshold, read on a second copy of the timer, spreads by
about 32 mV (one sigma) while the latch's balanced level moves by a few millivolts, so the NOR's
minimum pull-downs set the spread. Seed 7 puts the threshold 88 mV below its nominal 0.807 V.

| # | change | smallest margin | decision, nominal |
|---|---|---|---|
| 1 | NOR pull-downs 0.44 um | 42.3 mV | 1.230 ns |
| 2 | NOR pull-downs back to 0.42 um (not kept) | 43.8 mV | 1.232 ns |
| 3 | NOR pull-ups 3 to 3.6 um, raising the threshold (not kept) | 44.2 mV | 1.261 ns |

Moving the nominal threshold buys little, since the spread is what sets the worst seed, and
wider pull-ups slow the decision. The next step is a pull-down with four times the area at the
same ratio (0.84 by 0.3 um), which halves its threshold spread but adds about 1.7 fF to each
comparator output. The drawn timer
runs each gate's poly across both devices, so that needs a separate column for the pull-downs.

## Ripple at the ss_cold_low_rc crossing (specification: 20 mV)

| # | change | period | ripple (first / second half) |
|---|---|---|---|
| 1 | schematic blocks, floor resistor 98 um (`make crossings`, doc/crossings.md) | 1.996 ns | 23.2 mV (18.7 / 23.2) |
| 2 | comparator and timer drawn and extracted, floor resistor 75 um | 2.318 ns | 29.4 mV (24.3 / 29.4) |
| 3 | floor resistor back to 98 um (kept) | 2.577 ns | 12.0 mV (12.0 / 12.0) |
| 4 | period guard in place of the floor (`make crossings`, clean clone of commit f206f8e) | 2.162 ns | 21.9 mV (21.5 / 20.5) |
| 5 | guard with NMOS gate capacitors and PMOS-led taps, for 125 C (`make crossings`, commit 2fe29ae; not met: 32.4 mV in steady_low_rin, commit 95718b6) | 2.076 ns | 19.9 mV (19.9 / 19.7) |

The floor is an RC delay, so the low resistor and capacitor corner shortens the period while the
controller's logic stays at its slowest. Once the period nears the controller's clock-to-THERM
path at ss (1.4 to 2.2 ns), the integral path's latency grows toward two periods and the limit
cycle spans five codes instead of two. At ss_cold with typical R and C the same layout runs at
2.68 ns with 10.1 mV. With the floor at 98 um the period at this crossing stays above that path
and the ripple is 12.0 mV, at the cost of 0.15 ns of period at ss_cold (2.83 ns). With the
98 um floor the other rows were run once each on the extracted blocks: ripple at 2 mA 17.6 mV
at tt and 14.0 mV at ff_hot; step recovery 45.5 ns at tt and 49.3 ns at ss_cold. A floor that
tracks the controller's own logic, such as a chain of the kit's gates in place of part of the
RC ramp, would hold the latency at one period at every corner without the longer period; it
is not built yet. On the guard of attempt 5 the ripple at this crossing is not met: 32.4 mV in
the 600 ns run with VIN through 0.1 Ohm and VOUT from 1.4 V, where the limit cycle lands near the
comparator's trip point; the integral latency misses there by 0.04 ns (doc/crossings.md).

## Controller setup slack at the slow corner (specification: 0 ns at a 1.0 ns period)

Each run is `make ctl-flow` (the stock OpenROAD flow on sky130hd, repaired at ss_n40C_1v60 and
ff_n40C_1v95), judged on the routed netlist with its extracted parasitics, one corner per OpenSTA
session, with the 5 % derate. Figures are in ns, and every run left no routing or antenna violation.

| # | change | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|---|
| 1 | stock settings: utilisation 40 %, density 0.60, the tree builder's own tree, exceptions named on the UP copies' A pins, reset removal checked | -3.087 | -1.823 | -0.310 | -0.265 |
| 2 | tree builder's buffers and dummy loads taken out after the tree, exceptions named on the boundary gates' outputs, gate cloning off, density 0.70, reset removal waived (kept) | -1.951 | 0.018 | 0.315 | 0.346 |
| 3 | as 2, with the middle groups' boundary NOR4s replaced by NAND4s of the opposite outputs and the AOI22 by an OA22 (not kept) | -1.873 | -0.091 | 0.330 | 0.318 |

In run 1 the tree builder put two clkbuf_16 in front of every gater and every flop group, so the
flops' clock arrived 2.1 ns after the port at ss. Every path that ends at a gater near the root
lost that much, and UP, which changes half a period after the port's edge, failed hold. The
resizer also swapped the inputs of the UP copies, so the two-period exception missed its paths.
Run 2 keeps the RTL's own two gater levels (0.91 ns at ss) and names the exception on gate
outputs. Its worst paths at ss, by kind:

| path | setup slack |
|---|---|
| flop through the enable to a half gater | -1.951 |
| flop through the enable to a flop | -1.648 |
| flop through the enable to a group gater | -1.364 |
| flop to mux to flop | -1.339 |
| flop to THERM | -1.040 |
| UP to a flop | -0.013 |

Run 3 saved 0.08 ns on the enable path, because the NAND4s are faster than the NOR4s at ss, but
the OA22's output stage gave most of it back, and the flow's hold repair left UP 0.09 ns short.
It was run on a copy of the RTL and not kept.

The slow corner stays out of reach because a dfrbp flop at ss_n40C_1v60 takes 1.13 ns from clock
to Q and 1.43 ns to Q_N as loaded here, more than the whole period, before the mux and the 0.34 ns
setup. The enable paths also start 0.91 ns late, behind two gater levels, and the half gaters that
end them sit at the root of the tree. The fast corner meets setup and hold with 0.31 ns to spare.

## Model agreement at ss_cold (specification: 25 mV)

Each run is the `model` bench at ss_cold (`signoff sim signoff/ldo.toml model --corner ss_cold`):
the model's parameters from the block runs of the extracted comparator and timer, the model on the
three 1 to 4 mA steps, and the transistor step on the same netlists. The undershoot is the worst
of the three steps in both. The transistor step gave 60.1 / 60.1 / 53.9 mV (worst 60.1 mV); tt
and ff_hot are met in every attempt.

| # | change | model steps, mV | error at ss_cold | tt | ff_hot |
|---|---|---|---|---|---|
| 1 | equation 4 taken at the shorter of t_lin and the time Di reaches ground (kept) | 84.7 / 87.3 / 88.1 | 27.9 mV | 4.7 mV | 20.9 mV |
| 2 | equation 4 taken at t_lin, as printed | 58.9 / 89.2 / 57.6 | 29.1 mV | 2.6 mV | 20.9 mV |
| 3 | as 1, with the unit's slope against VOUT taken as the secant from 1.34 to 1.40 V (-826 uA/V a unit) in place of the tangent at 1.4 V (-907 uA/V) | 86.9 / 76.6 / 71.6 | 26.8 mV | | |

Attempts 2 and 3 were run on the model alone against the same transistor figures. The model's
decision time at 1 mV is 1.350 ns in attempt 1 and 1.105 ns in attempt 2, beside 1.262 ns from the
transistors at 1 mV about VREF.

The figure is set by the phase of the limit cycle at which each step lands more than by the
model. The same transistor deck, run again with more nodes saved (which changes only the solver's
time points), gave 80.7 / 86.5 / 60.9 mV, so the transistors' own worst undershoot moved by 26 mV.
The model moves by 14 mV over one loop period of step phase (`make model-phase` on the ss_cold
parameters: 71.1 to 84.7 mV). The recovery is 1.5 to 2 ns slower in the model, because its
decisions at 20 mV take 0.87 ns against the transistors' 0.74 ns.

## Loop period at ss_cold with the period guard (specification: 2.5 ns)

The floor that ran after CLK's fall is replaced by a period guard from CLK's rise (K1, L1 to L5
in doc/design_review.rst). Each run is `signoff sim` of steady at 2 mA (and quiescent at tt,
1 mA) with the comparator extracted; "schematic timer" means the timer's schematic, "drawn" its
extracted layout. The latency is CLK's rise to the moved unit's gate, the margin the shortest
period less 0.1 ns less the latency.

| # | change | period ss_cold | ripple ss_cold | ripple ss_cold_low_rc (latency margin) | input current at tt |
|---|---|---|---|---|---|
| 1 | guard of two RC ramps with low-threshold taps and four light gates between them, latch cleared at CLK's rise; schematic timer, synthesised controller | 2.24 ns | 16.6 mV | 29.4 mV (-0.14 ns) | 367.0 uA at 1.78 ns |
| 2 | as 1 with the controller routed (register path 1.783 ns, clock to THERM 1.662 ns) and its heavier CLK_CTL and UP driven | 2.23 ns | 16.8 mV | 27.4 mV (-0.04 ns) | 416.4 uA at 1.78 ns |
| 3 | as 2 on the drawn timer, the four gates dropped, resistors 52 and 41 um | 2.39 ns | 21.1 mV | 20.0 mV (+0.02 ns) | 472.6 uA at 1.76 ns |
| 4 | latch held until the first ramp is precharged, controller clock's high phase taken from it; drawn, resistors 40 and 62 um | 3.19 ns (guard) | not run | not run | 396.5 uA at 2.23 ns |
| 5 | latch cleared at CLK's rise again, first ramp precharged from the latch's inner node, resistors 36 and 50 um; drawn | 2.41 ns | 20.4 mV | 20.0 mV (+0.05 ns) | 477.5 uA at 1.76 ns |
| 6 | as 5 with five proportional units in place of six (kept) | 2.38 ns (2.385 ns in the CI run of commit f206f8e) | 10.5 mV | 20.7 mV over 600 ns on commit 89c25fb; 21.9 mV over 200 to 420 ns on a clean clone of commit f206f8e (+0.04 ns) | 489.2 uA at 1.76 ns (CI run of commit f206f8e) |

Attempt 4 put about 2.0 ns of logic into the guard at ss_cold once drawn (the latch waited for the
first ramp's precharge and tap before releasing the ramps), so even resistors of 16 and 24 um left
2.56 ns at ss_cold with 1.68 ns at tt. With the latch cleared by CLK's rise the drawn guard is
1.76 / 2.41 / 2.18 ns at tt / ss_cold / ss_cold_low_rc. The proportional sweep on the drawn
blocks at ss_cold gave 19.1 / 10.5 / 20.4 / 15.6 mV for four to seven units; five gave 12.0 mV at
tt and 12.5 mV at ff_hot, and the step's worst undershoot and recovery 89.7 mV and 59.4 ns at tt,
112.2 mV and 52.0 ns at ss_cold, 90.4 mV and 58.5 ns at ff_hot. `make kp-sweep` on a clean clone
of commit f206f8e (tt, 2 mA, comparator and timer on their schematics) gave 21.0 / 11.1 / 11.5 /
10.5 mV of ripple for four to seven units, with the code spanning 8 / 5 / 4 / 3 units.

## Input current at tt with the routed controller (specification: 400 uA)

The controller now runs as its routed layout's cell transistors with the routed wiring, as the
review asked (L4). On its own that moved the design of the CI run of commit f2d355c from 390.2 to
419.9 uA. The new controller's clock and UP pins carry about 46 and 80 fF of pins and wire against
about 15 and 67 fF before, and the drawn timer spends about 0.75 pJ a cycle at tt. The three
attempts are rows 2, 3 and 5 of the table above (416.4, 472.6 and 477.5 uA); the kept design
(row 6) draws 489.2 uA in the CI run of commit f206f8e, of which the timer takes 246.8 uA. The loop spends
about 1.43 pJ a cycle beside unit_bias at tt, so 400 uA needs a period of at least 2.1 ns at tt;
the guard spreads 1.37 times to ss_cold, so that period would put ss_cold at 2.9 ns. The row stays
pending: the next step is the energy of the controller's clock and UP nets and of the drawn
timer.

## Controller at the slow corner (routed register path and clock to THERM)

The controller was rebuilt for the guard's bound (L4). Every run is on a copy of the project with
scripts/ctl_flow.sh (or `make controller`), timed by rtl/controller_sta.tcl at ss_n40C_1v60 with
the routed SPEF and the 5 % derate; energy from tests/ctl/cells_smoke.sp at tt. Attempt 9 is kept:
register path 1.783 ns, clock to THERM 1.662 ns, and ctl_setup_slow at -1.154 ns (out of reach,
K6).

| # | change | register | THERM | UP setup / hold | other | kept |
|---|---|---|---|---|---|---|
| 0 | commit 93d6b42 | 2.339 | 2.040 | 0.513 / 0.482 | gate interval 1.976; ictl 198.7, idrive 46.8 (routed) | no |
| 1 | one gater level (dlclkp_2 on the port), Q_N to muxes only, NOR4/AND4 windows on one inverter copy, eight nand2_2 copies; floorplan and global-route repairs off, hold repair after the tree | 1.770 | 1.489 | 0.776 / -0.090 | select interval 1.81 (NOR4 rise 0.90 ns) | no: UP setup |
| 2 | as 1, dlclkp_1 and a clkbuf_2 per group, NAND4/O22A windows on two inverter copies, 16 nand2_1 copies; first with timing-driven placement, which added 53 buf_4 | 1.787 | 1.646 | 0.543 / 0.097 | pulses 0.545 / 0.670; ictl 185.2 | no: UP setup |
| 3 | as 2, 16 nand2_2 copies | 1.762 | 1.636 | 0.468 / 0.139 | ictl 183.6, idrive 80.6 (UP 98 fF) | no: energy |
| 4 | two gater levels again (dlclkp_4 half, dlclkp_2 group), 16 nand2_2 copies | 1.759 | 1.932 | 0.234 / 0.435 | half gater alone 0.43 ns | no: UP hold, THERM |
| 5 | one clkbuf_2 at the root for all eight gaters, no group buffers, eight nand2_2 | 1.820 | 2.251 | 0.080 / 0.658 | pulse high 0.988 | no |
| 6 | clkbuf_1 per group, eight nand2_2 | 1.815 | 1.830 | 0.521 / 0.227 | pulse high 0.922 | no |
| 7 | clkbuf_2 per group, eight nand2_2 | 1.760 | 1.642 | 0.555 / 0.067 | ictl 182.3, idrive 61.3 | no: UP setup |
| 8 | as 7 with two clkinv_1 per group in place of the clkbuf_2 | 1.805 | 1.683 | 0.580 / 0.107 | clock spread 0.06 | no |
| 9 | as 7 with eight nand2_4 copies | 1.783 | 1.662 | 0.466 / 0.148 | pulses 0.570 / 0.671; ictl 183.1, idrive 78.1 | yes |
| 10 | as 9 with the flow's stock repairs (floorplan, after the tree, after global route) | 1.884 | 2.081 | 1.200 / -0.418 | a repair before the tree removed the eight group buffers; 42 buffers added, flops upsized to dfrbp_2 | no |
| 11 | two clkbuf_4 roots (one a half), gaters straight to the flops, eight nand2_4 | 1.742 | 1.917 | 0.312 / 0.390 | pulse high 0.774 | no |

UP's setup and hold trade against clock to THERM: the later the flops' clock, the shorter UP's
setup and the longer its hold and THERM. UP's slow path is the copy's rise and the mux2i's
select-to-output rise through its internal inverter (0.33 and 0.51 ns at ss), so with eight nand2_2
copies the flops' clock must be about 0.1 ns later than in 9 (THERM about 1.75 ns), and a stronger
copy costs UP's wire and pin charge instead. Explicit complementary selects (o22ai, a22oi) are
faster but not hazard-free when a late enable clocks a uniform group during a select change, and
a222oi with the consensus term takes 0.9 ns from its data inputs at ss.
