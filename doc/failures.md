# Design failures

Each entry records a failure met while designing, its cause and the fix taken.

## Timer: ramp reset held on in every state
The first timer netlist followed its ramp-reset NAND3 with an inverter, so the ramps were held empty
while the loop ran and the clock never rose after enable. The NAND3 of the three active-low
conditions (decision, timeout, enable) is already the active-high reset. The extra inverter was
removed.

## Timer: period floor three times too long
With a PMOS current mirror biased from a diode and a 130 kOhm poly resistor, the floor ramp rose at
only 0.33 V/ns at tt. The PMOS diode's VSG of 1.2 V left 0.6 V across the resistor, so the bias was
4 uA instead of 8 uA, and at ss_cold it would have fallen by more than half again. The ramps were
changed to RC stages (a kit poly resistor charging a MIM capacitor to an inverter threshold), whose
delay depends on the resistor and capacitor corners but hardly on VIN, and the static bias current
went away with the mirror.

## Timer: slow tap on a heavily loaded net
The floor tap (a long-channel inverter) drove seven gates directly, so its output fell late and the
ramp overshot to 1.45 V before the clock rose. The tap is now a minimum inverter that drives only a
2x inverter, which drives the fan-out.

## Timer: timeout twice as long at ss_cold as at tt
The timeout ramp's series PMOS switch sat between the resistor and the capacitor. Near the tap its
VSG was only the ramp's distance from VIN, about 0.8 V, close to the PMOS threshold at ss_cold, so
the switch set the current: 5.2 ns at ss_cold against 2.6 ns at tt. Both ramps now have their switch
on the VIN side with a full VSG. Timeout after the fix: 1.85 / 2.88 / 1.42 ns (tt / ss_cold /
ff_hot, timer bench, schematic) with the earlier resistor length.

## Loop period 2.97 ns at ss_cold
With the floor ramp started only after the comparator had reset, the period was the sum of the
decision, the clock's fall, the comparator's reset and the floor: 2.97 ns at ss_cold and 2 mA,
against 2.5 ns. A decision now resets the floor ramp only until CLK falls, so the floor runs while
the comparator resets, and the clock rises at the later of the floor tap and the reset. The period
became 2.29 ns at ss_cold and 1.45 ns at tt (steady, schematic).

## Ripple above 20 mV at tt and ff_hot
At tt and 2 mA the first loop had a 30.7 mV limit cycle with the code swinging over five units. A
unit carries about 0.7 mA at tt against 0.25 mA at ss_cold, and a decision reached the code only
about 1.6 ns later, most of it the controller's clock-to-output delay. A sweep of the proportional
path (one to five units) gave 74, 61, 31, 27 and 30 mV, so four units are used. Sampling UP as
soon as the comparator has reset, instead of at the floor tap, cut 0.7 ns of latency but did not
lower the ripple by itself; with the shorter period it became 24.3 mV at tt, while ss_cold rose from
16.2 to 29.6 mV because the integral path's latency grew to about 1.3 periods. The row is still
open.

## Comparator: decisions flipping over a 6 mV band
The first comparator had a preamplifier gain of about 3 (a 4 um tail), so the kickback dip on VREF
and the latch's own imbalance decided, the trip point was -8 mV, and decisions flipped back and
forth over 6 mV with a trip that moved between identical runs. A 0.8 um tail keeps the input pair
at low overdrive and raises the gain into the Di nodes; the bench's largest time step was cut to
10 ps. The trip point is now within 0.5 mV at every corner.

## Comparator: slow decisions with the balanced level held low
Holding the latch's balanced level below the completion NOR's threshold (about 0.69 V against
0.94 V at tt) with standard NMOS left the latch pair at about 15 uA, and 1 mV decisions took 1.2 to
1.8 ns at ss_cold. The latch pair is now the low-threshold nfet_01v8_lvt, which gives more gm at the
same level: 1.06 ns at ss_cold.

## Comparator bench: measuring before VREF had settled
VREF recovers through 5 kOhm and 2.5 pF with a 12.5 ns time constant, and the first bench's fine
ramp began during that recovery, so its first evaluation already flipped and the run failed. Every
ramp and timed evaluation now starts at 60 ns.

## Controller: enable path 3.65 ns at ss
Odd bits were stored inverted so that each bit was one inverting mux, which needed set flops
(dfstp_1, 1.42 ns clock to Q at ss_n40C_1v60), and the group enable went through several gate
levels: 3.65 ns from a flop to the clock gate's GATE pin against a loop period of about 2.3 ns at
ss_cold. Every bit is now stored true in a dfrbp_1, each D is a mux2i of the neighbours' Q_N, and
the enable is two gate levels. Even then the exact window needed 2.5 to 2.6 ns, so a group's window
now reaches two bits either side: the code moves one unit a clock, so any group that needs the next
clock already has a non-uniform window one clock ahead, and the path has two periods.

## Controller: node names merged with ports
SPICE names ignore case, so the cosimulation wrapper's internal nodes rst_n, up and therm* merged
with its ports RST_N, UP and THERM*, and the code stuck at 32 in the smoke run. Internal nodes are
now named logic_*.

## Controller: tie cell with an open pin
Yosys's hilomap made two conb_1 cells with one pin used each, which the netlist converter rejects.
One conb_1 in the RTL now gives both constants.

## Controller: energy above its budget
The first transistor-level controller drew 187 uA at tt with a 1.75 ns clock and a toggling code,
about 590 fJ a cycle against the 450 fJ budget, and its inputs loaded the timer with 172 fF on UP
(32 mux selects, toggling at almost every decision) and 40 fF on CLK_CTL (eight clock gates clocked
every cycle). Each group's mux selects now take a copy of UP through a NAND with the group's enable,
and a gater for each half clocks its four group gaters. The loads fell to 25 fF on UP and 11 fF on
CLK_CTL and the controller's own current to 178 uA.

## Controller: half enable too slow
An or4_1 for the half enable took 1.47 ns at ss_n40C_1v60, which put the path to the half gater's
GATE at 4.85 ns against its two-clock budget of 4.0 ns. A NOR2 and a NAND2 give 3.82 ns.

## Controller: low pulse shrunk by two gaters
With a dlclkp_4 above a dlclkp_2 the two gaters' fall delays added up, and a 0.7 ns low phase
reached the flops as 0.60 ns at ss, below their 0.63 ns minimum. Both levels are now dlclkp_2
(0.71 ns against 0.63 ns).

## Measurement: the capacitor correction is zero on whole cycles
A window that starts and ends on rising crossings of the same mean level has VOUT equal at both
ends, so C times the change of VOUT is zero by construction. The correction stays in the quiescent
measurement, and the option --window span measures over the whole run so that a test can check the
correction itself.

## Timer: stopping the floor ramp at its tap
A second series switch, gated by the floor tap, was tried to stop the floor ramp near VIN/2 instead
of charging it to VIN every cycle. It saved only about 6 fJ a cycle, and because the switch starts
to turn off as the ramp approaches the tap, the ramp slowed exactly where it crosses: the loop
period at ss_cold rose from 2.31 to 2.48 to 2.58 ns (2 mA, steady, schematic) depending on the
switch width. The switch was removed.

## Timer: controller clock low phase cut short by a timeout
With CLK_CTL rising as soon as the comparator had reset, a decision landing up to 200 ps before the
timeout still counted, but the forced fall of CLK reset the comparator early and the controller
clock's low phase shrank to 0.234 ns at tt (timeout sweep), against the flops' 0.209 ns; at ss_cold
the normal low phase was 0.66 ns against 0.63 ns. CLK_CTL now rises with the floor tap, so its low
phase always holds the floor: 0.857 ns at the narrowest in the same sweep, 1.03 ns at ss_cold in
the steady bench.

## Comparator layout: one row a device
The first drawn comparator placed one row a device with every net on its own first-metal track
and long second-metal columns. Its extracted decision time at ss_cold was 2.05 ns with the trip
point moved by 13.6 mV, because the wiring was five to six times the schematic's estimates and a
clock column coupled onto one Di node more than the other. The comparator is now one half cell
placed twice, mirrored about the axis, with balanced crossovers (1.28 ns at that step).

## Comparator layout: latch split into narrow fingers
Two fingers of each latch device in each half put the low-threshold NMOS at 0.75 um a finger, a
slower model bin, and the decision took 1.30 ns at ss_cold. Each half now holds one finger of
every latch device.

## Comparator layout: outputs coupled through the cross-coupling
A one-dimensional ABBA latch with the same roles in both halves coupled the outputs by 1.79 fF
(1.39 ns, trip point +4.5 mV), and metal cross-coupling lines over the other output's drain
straps gave 1.3 to 1.7 fF between the outputs. The latch is cross-coupled in poly, and the two
second-metal columns that join the halves are spread to 0.8 um either side of the axis.

## Comparator layout: dummies on the latch tail
PMOS dummies tied to the latch tail loaded that node with their outer junctions. They now have
their gates and outer sides on VIN, and the schematic lists them, which was worth 0.03 ns at
ss_cold.

## Comparator layout: design-rule slips
Overlapping implant boxes left nsdm and psdm necks (bridged), 270 nm drains broke Magic's
licon.11 (widened to 280 nm), and poly and local-interconnect spacing failed at the latch
contacts (a 540 nm level pitch, one merged nitride cut and full-height li bridges).

## Comparator bench: timer listed without a layout
With the timer listed as a cell of the comparator's own configuration and an empty layout, the
decision_time row failed, since an empty layout is only noted by the layout checks and not by a
row. The comparator's configuration lists the comparator alone and its bench includes the
timer's schematic itself.

## Unit current across corners
A pass unit with its gate pulled to ground carried 0.24 mA at ss_cold and 1.06 mA at ff_hot,
because its current came from the headroom VIN - VOUT. At tt and ff_hot the four proportional
units exceeded the 2 mA load, so the code rested at 0 and the ripple at ff_hot was 31.6 mV.
unit_bias now sets the on-gate level VGON from a replica of the unit, and a unit carries 0.254 to
0.296 mA at the three corners (0.238 to 0.309 mA at the crossings).

## Proportional path with the held unit current
With four proportional units and the unit held near 0.25 mA, a 1 to 4 mA step at tt and ff_hot
rang for more than the 70 ns of the step, because the proportional path was now worth a quarter
of its former current and no longer damped the code and the 300 pF. Six units are used, chosen by
a sweep at three corners (eight gave 23 mV of ripple at ss_cold).

## Timer energy
The timer drew 239 of 477 uA at tt and 1 mA. It was rebuilt with fewer nodes switching every
cycle: the completion NOR drives the rearm gate directly instead of through buffers, both ramps
switch on CLK itself, and the timeout latch and the ramps' reset gates are gone. It draws
127.7 uA on the schematic, against a 110 uA budget.

## Timer layout: timeout over its limit on the first draw
The first drawn timer timed out in 4.95 ns at ss_cold against 4 ns. The timeout ramp costs about
0.25 ns per fF there, and it carried 5 fF, including Miller coupling to the tap's output through
neighbouring pin columns; channel wiring at minimum pitch added more on to_n, clkb and CLK. Each
ramp is now a single first-metal line to its resistor, and the tap output, clkb and fa are joined
locally along the pad row. The timeout became 3.78 ns.

## Timer layout: shorts while drawing
Channel tracks crossed the dummy resistors' top contacts, which are on VSS; each dummy is now a U
with both ends at the bottom. A reused loop variable drew the next island over the clock driver
and shorted VIN to VSS. The NOR's internal link ran at the height of a done_n pin; it now runs
near the top of its fingers.

## Timer layout: design-rule slips
Neighbouring gate pads left nitride-cut gaps (one cut now runs along the pad row); the resistor
implant left a narrow gap to the substrate tap's; the resistor ends' first metal was too short
over its contacts; Magic's resistor-to-N+ rule needed 0.9 um between the resistor blocks and the
gate rows; the tap strips' local interconnect left notches at the row ends.

## Timer layout: loop too slow with both blocks drawn
With the one-row timer (97 fF of wiring against 26 fF of estimates) and the drawn comparator, the
decision at ss_cold took 1.262 ns against 1.2 ns (1.16 ns with no timer wiring at all; the
figure includes the completion NOR), and the loop period at ss_cold and 2 mA was 3.02 ns against
2.5 ns. The rearm grew from 0.73 to 1.00 ns and the controller clock's low phase, which holds the
floor, from 1.09 to 1.59 ns. OUTP and OUTM were first routed through the channel (1.47 ns); they
now stay out of it, and both OUTM fingers share one done_n drain.

## Timer layout: folded into two rows
Two rows sharing one channel only brought the wiring down to about 80 fF, because the
second-metal columns from every pin through its row outweighed the shorter tracks; nets that
stay in a row now run on first-metal tracks inside it, and only nets that cross rows use the
channel (67 fF). The greedy track order once left tm unroutable; a failed net is now placed
first and the assignment retried. A crossing column ran through OUTP's second-metal pad and
shorted OUTP, done_n and to_n in LVS, because ports with a single pin were not treated as
blockages; such pins now block columns and stop at first metal. Interleaved NOR fingers put
0.45 fF more on OUTP than on OUTM, which slowed the decision below the trip point; each input
pair now sits together, and OUTP and OUTM carry 0.86 and 0.87 fF. Narrowing the contact regions
that carry pins broke li.3 next to gate pads where local interconnect crosses the pad row; only
regions with a pin on one side are narrowed now. NOR pull-downs of 0.47 and 0.6 um left 103 and
78 mV between the completion threshold and the balanced level at ss_cold; 0.44 um keeps 116 mV.

## Floor shortened below the controller's slow path
The floor resistor was cut from 98 to 75 um to win back the period that the drawn timer adds.
At ss_cold with typical R and C the ripple stayed at 10.1 mV, but at ss, -40 C, 1.62 V with low
R and C the period fell to 2.32 ns, near the controller's clock-to-THERM path at ss (1.4 to
2.2 ns), the integral latency grew toward two periods and the ripple reached 29.4 mV. The floor
is 98 um again (12.0 mV there, 2.83 ns period at ss_cold).

## Controller flow: detailed placement failed in the tree step
With a core utilisation of 50 % and a placement density of 0.70, the detailed placer could not
legalise the tree builder's clkbuf_16 cells (DPL-0036) in the small core. The utilisation is back
at 40 %, and the tree builder's buffers are taken out after the tree in any case.

## Controller flow: clock gaters buffered by the tree builder
The stock tree step put two clkbuf_16 in front of each of the ten gaters and each flop group, with
dummy loads beside them, so the flops' clock latency at ss grew from 0.91 to 2.1 ns. The hold
check on UP then failed by 0.48 ns and the enable paths to the half gaters by 3.1 ns. The flow's
step after the tree (rtl/flow/post_cts.tcl) now removes those buffers and loads before it repairs.

## Controller flow: timing exceptions lost to pin swapping
The first constraints named the two-period enable paths through the A pins of the UP copies. The
resizer swapped those NAND2 inputs on 16 instances, so the exception covered UP's own one-period
paths and missed the enable's. The exception now names the boundary gates' outputs, and gate
cloning is off so that their names survive the repair.

## Model: Di at ground before the linear phase ends
The first model stopped at tt: with the block runs' figures, equation 2 takes Di to ground in
0.111 ns, before the outputs reach V_thn at 0.141 ns, and the model refused to go on outside the
equation. Di in fact settles near the tail node with the pull-downs off, so the model now holds
the pull-down current at zero from that time and lets the latch tail charge the outputs the rest
of the way; equation 4 takes the shorter of the two times.

## Standard-threshold latch fault: no clean row to catch it
The latch fault was aimed at decision_time in signoff/ldo.toml. Once the timer was drawn, that row
failed at ss_cold without the fault (1.239 ns), so signoff reported that the fault could catch
nothing. The comparator's own configuration holds the same row on the comparator alone, which
passes clean (1.153 ns at ss_cold), so the fault moved there.

## Pending row under which nothing failed
The input current came to 390.2 uA at tt once the drawn timer and comparator were in, and the
pending row for input_current made the run fail because nothing failed under it. The row was
removed.

## Period guard: one-shot precharge too short at ss_cold
The first guard ramp was precharged by a one-shot of three light inverters at CLK's rise. At
ss_cold the pulse barely pulled its gate low, the ramps stayed near 0.2 V and CLK rose about 1 ns
after each decision, with no guard at all. Three long-channel inverters made a pulse long enough,
but the pulse generator alone then cost 67 fJ a cycle at tt. The precharge now comes from a latch
that the guard's own tap sets and CLK's rise clears, so the ramps are refilled in the few gates
between the tap and CLK's rise with no delay line.

## Period guard: tap taken straight into the rearm gate
To save two gates, the guard's tap also drove the rearm gate in parallel with its latch. CLK then
rose before the latch had set, CLK's rise held the latch clear, and the ramps were never
precharged, so every other period was 0.65 ns at tt. The rearm gate now takes the latch alone.

## Period guard: precharge from the latch's inner node
With the ramps' precharge switches on the latch's complex-gate output, the refilled ramp cleared
the tap before the latch's inverter had turned on its holding device, and at ff_hot the latch fell
back and the clock stopped. The precharge is driven from a second inverter after the latch
(gokb), so it starts only once the latch holds.

## Period guard: long NMOS as a corner-free current limit
A 4 to 8 um long NMOS with its gate on VIN was tried in series with each ramp to make the guard
depend on neither resistor nor capacitor corner. Its channel holds far more charge than the
ramp node, so when its switch closed the ramp fell from 2.0 to 0.7 V at once, and at ff_hot the
second ramp ended as soon as it started. A mirror from a long PMOS avoided that but spread the
delay by 1.85 times between 1.62 and 1.98 V. Both were dropped; the guard's floor at low R and C
comes from a chain of four light gates between the ramps.

## Period guard: standard-threshold taps at ss_cold
With standard-threshold inverters as taps, the RC ramps alone took the same time at tt and
ss_cold (0.30 and 0.34 ns to half of VIN), but each tap switched 0.25 ns later at ss_cold, where
VIN is close to the sum of the two thresholds and both devices are nearly off at the switching
point. Low-threshold taps switch within a few percent of the same share of VIN at every corner.
A low-threshold tap with a wide PMOS, tried for the mid point, conducted through most of the ramp
and cost 40 fJ a cycle; the mid point now comes from a first ramp of its own with the same small
tap as the end.

## Period guard: second ramp started by the delayed tap alone
The second ramp's switch first took only the four-gate delayed copy of the mid tap. When the
precharge cleared the tap, the delayed copy stayed high for four gates and drained the freshly
precharged second ramp, so every other guard was short. A second switch on the undelayed tap, in
series, stops the ramp at once.

## Timer: controller clock at the first evaluation after enable
The model bench showed CLK_CTL rising with the first CLK rise after EN, before any decision, and
resting high while EN was low at ss_cold and ff_hot. The timeout mask's hold gate also took the
buffered enable, which rises two gates after EN as TO_N does, so the mask could clear itself at
enable. And with the guard precharged, nothing cleared the controller clock's latch while EN was
low, so its state at power-up was either. The mask's hold gate no longer takes the enable (TO_N
alone sets the mask while EN is low, and CLK's first rise clears it), and TO_N joins the controller
clock latch's holding branch. CLK_CTL now rests low while EN is low at every corner, and its first
rise comes with the second CLK rise, after the first decision.

## Controller flow: every buffer removed after the tree
post_cts.tcl called `remove_buffers [get_cells clkbuf_*]`, and OpenROAD's remove_buffers takes its
instances as separate arguments, so it got one unparsed list and removed every buffer in the
design. It is now called with the instances expanded, only when there are some, and the script
stops unless the eight group clock buffers are left.

## Controller flow: repairs toward an unreachable period
At 1.0 ns the flow's setup repairs upsized every flop to dfrbp_2, put two buf_4 into a Q_N to mux
path (0.48 ns of the 2.34 ns register path) and removed the group clock buffers; timing-driven
placement added 53 buf_4. The RTL's cells are now kept until the tree builder, and no repair runs
after it.

## Input current with the routed controller
Run as its routed layout's cell transistors with the routed wiring, the controller of the CI run of
commit f2d355c took the loop from 390.2 to 419.9 uA at tt, and the new controller's clock and UP
nets (about 46 and 80 fF) add more to the timer's drive. The timer's CLK_CTL driver, sized for
11 fF, and its UP driver were enlarged. The row is missed (477.5 uA, doc/attempts.md).

## Period guard: drawn stages 1.4 to 1.9 times slower
On the drawn timer every guard stage was 1.4 to 1.9 times slower than on the schematic (junctions
and gate pads on minimum gates, the taps' outputs driving 2 to 6 fF of wire), so the guard first
came out at 3.77 ns at ss_cold. The four light gates between the ramps were dropped and the latch
and its output gates doubled, and the resistors were retuned on the extracted timer (36 and 50 um).

## Period guard: latch held until the first ramp is precharged
To make the controller clock rise without waiting for the first ramp's tap, the guard latch was
made to hold until CLK had risen and the first ramp was precharged past its mid tap. On the drawn
timer that put about 2.0 ns of logic into the guard at ss_cold, since the ramps were released only
after the precharge, the tap and the latch's clearing, so no resistor length gave both a guard
under 2.5 ns at ss_cold and a slow tt. The latch is cleared by CLK's rise again, and the first ramp
is precharged from the latch's inner node instead.

## Ripple at ss_cold with six proportional units
With the guard at 2.41 ns on the drawn timer the limit cycle at ss_cold spanned four codes and the
ripple was 20.4 mV. The sweep of four to seven units gave 19.1 / 10.5 / 20.4 / 15.6 mV; five units
are kept.

## Model bench: kit cells of the routed controller's loads missing
In the CI run of commit 4a2a001 the model bench stopped at each corner with an unknown subcircuit,
sky130_fd_sc_hd__dlclkp_1: its transistor step includes the controller's cosimulation netlist,
whose loads on CLK_CTL and UP became a dlclkp_1 and a nand2_4 with the routed controller, while the
bench's list of kit cells still named the earlier dlclkp_2. The list now names the cells that the
cosimulation netlist instantiates.

## CI at 277 core-minutes
The same run took 277 core-minutes against the 150 that CI may spend. The model's comparator deck
spent over two minutes at each corner on a 901-point DC sweep of the completion NOR, which is slow
under the kit's ngspice compatibility mode; steady ran 600 ns where 420 ns hold ten whole limit
cycles after settling; the comparator's coarse ramp took 10 ps steps that only the fine ramp and the
timing need; the two timing runs each settled VREF's kickback again; and the unit-bias bench
followed VGON for 1.1 us in 10 ps steps. The sweep is now a 20 mV pass and a 1 mV pass over 50 mV,
steady runs 420 ns and is measured from 200 ns, the coarse ramp takes 25 ps steps, one timing run
serves both signs, the VGON run takes 100 ps steps after a short run times GP's fall, quiescent runs
180 ns, and every transient bench solves with ngspice's KLU solver.

## Model bench: the model still ringing when a step is released
With five proportional units and the guard, the loop rings at about 45 ns after a 1 to 4 mA step.
The transistors come within 20 mV of their final value after 58.5 ns at ff_hot, inside the 70 ns
hold, but the model rings a little longer, so the step measurement stopped on the model's second
step and the model bench gave neither its unit current nor its undershoot at ff_hot. The model is
compared with the transistors on the undershoot alone, so the model bench now measures undershoots
only (`measure.py step --undershoot-only`) and the step bench still requires the transistors to
settle.

## Comparator bench: fine ramp placed off the trip
With the coarse ramp solved in steps of up to 25 ps, the planted standard-threshold latch at ss_cold
decided on the fine ramp at its first clock edge (CI run of commit 73d1062), so the bench stopped
with "no OUTP decision before the flip" and the fault was not judged; the same error had stopped the
bench at the ss_cold_low_rc crossing. The fine ramp spanned a fixed 3 mV about the coarse trip,
while the slow latch and its timeouts made each coarse decision step about 1.2 mV. The fine ramp now
spans three coarse steps where a step is over 1 mV. The next CI run (commit 2ecb696) stopped the
same way at tt on mismatch sample 6, whose coarse step was 0.53 mV but whose coarse trip lay 2.7 mV
above the trip that 10 ps steps give (15.3 mV): the coarse ramp's longer steps move the trip of a
sample whose decisions near it are slow. Where the fine ramp flips at its first edge, or never, it
now moves by nine tenths of its span and runs again, up to four times; sample 6 then reads 15.32 mV
after one move. In the run after that (commit 812e458) ss_cold samples 4 and 5 moved up and read a
trip, yet gave no value, because the test for a ramp with no OUTM decision was a measure that
fails, and a failed measure voids the run's figures. The test is now OUTM's peak against half the
supply, a measure that always finds a value.

## make kp-sweep on a clean clone
The sweep copies the drawn layouts into each of its copies of the project, but its target did not
build them. On a clean clone of commit f206f8e, with `make layout` running beside it, it stopped
copying a layout file that was being rewritten; run first on a clean clone it would have found no
build/layout at all. The target now builds the layouts before the sweep.

## make kp-sweep printed empty rows for one to three units
With steady measured from 200 ns over at least ten whole limit cycles, one to three proportional
units leave a limit cycle too slow to complete ten cycles in the window, so their runs gave no
figures; the sweep printed an empty row for each and still exited 0. A count without figures now
prints the measurement's error and fails the sweep, and the default counts are four to seven, the
range that the attempts compare.

## CI at 152.7 core-minutes
The CI run of commit c5051b5 took 152.7 core-minutes against 150, where the same tree had taken
145.4 in the run before. Per-run times from that run: the comparator bench 53 core-minutes over 33
runs, steady 48.5 over 29, the unit-bias fault 12.8 (it ran the whole model bench, its load step
included, at three corners, for the unit current alone), the model bench 9.6. The unit current and
its fault now come from a bench of the model's block runs alone (`model.py --params-only`), and
the comparator's fine ramp runs its 3 mV in 50 ns instead of 100 ns, so it resolves 0.1 mV a
decision at tt instead of 0.05 mV. The timing run places its two 1 mV overdrives about the trip
read there and reports the slower side, so an error in the trip lengthens the figure to first
order; on this change the decision at ss_cold read 1.220 ns against 1.231 ns before, and mismatch
sample 4's completion margin 37.3 mV against 33.9 mV (`signoff sim`, ss_cold, five samples).

## Period guard: 2.60 ns at slow transistors, 1.62 V and 125 C
At ss with high resistors and capacitors, 1.62 V and 125 C the guard alone took 2.597 ns, against
2.411 ns at ss_cold, and the loop ran at the guard: 2.597 ns against 2.5 ns at a steady 2 mA
(`signoff sim` of the timer and steady benches, extracted comparator and timer, commit 9e791b7).
The three corners pair slow transistors with -40 C only, so no row saw it. Three parts ran long
when hot: the high-resistance poly, whose resistance rises about 9 % from -40 to 125 C at the high
corner; the PMOS gate capacitors, whose channel forms over more of the ramp's swing as the PMOS
threshold falls; and the taps, led by their NMOS, whose trip point at ss and 1.62 V falls 29 mV
from -40 to 125 C.

A first fix used 2 kOhm/sq poly, whose resistance the kit models as flat from -40 to 125 C, with
NMOS gate capacitors: on the drawn timer the guard came to 2.440 ns hot and 2.411 ns at ss_cold.
The kit's model of that poly has a body resistance that falls as the voltage across it grows and
turns negative near 80 V for a 10 um body, and the steady bench's operating point at ss_cold and
125 C landed on that branch (the switch end of the first resistor at 610 V), after which the run
stalled. That fix was left out.

The fix kept: NMOS gate capacitors, inverted over the ramp's upper half at every corner; taps led
by their PMOS (0.84/0.35 against 0.42/0.15, both low-threshold), whose trip point rises 27 mV
from -40 to 125 C; discharge switches at twice the minimum width, so that their resistance, which
rises when hot, is a small part of the ramp's; the second ramp's precharge switch as wide as the
first's. With resistors of 41 and 57 um the guard alone came to 1.790 / 2.340 / 1.553 ns at tt /
ss_cold / ff_hot and 2.358 ns at ss_cold and 125 C, and the loop period to 2.351 ns there
(`signoff sim`, commit 8547c85). The CI run of commit 2e2e7d6 then failed model_agreement at
ss_cold: 53.9 mV against 25 mV. The loop ran at 2.323 ns at ss_cold, where the integral path takes
about 2.0 ns from CLK's rise; the model's third load step landed while the model still rang from
the second step's release (review finding M3), and it undershot by 145.8 mV against the
transistors' 91.9 mV. With the CI's ss_cold parameters and t_guard_ns moved by 1 % either way, the
model's worst undershoot ranged from 83.7 to 153.8 mV, so the figure depends on where in the limit
cycle each step lands. Eight more resistor pairs were run through the model bench at the three
corners and the step bench at tt (`signoff sim`, schematic of the blocks other than the comparator
and the timer):

| resistors, um | model period at ss_cold, ns | model_agreement tt / ss_cold / ff_hot, mV | recovery at tt, ns |
|---|---|---|---|
| 40 / 56 | 2.302 | 42.6 / 16.0 / 49.9 | 58.81 |
| 40 / 57 | 2.313 | 14.9 / 73.1 / 18.8 | 60.30 |
| 40 / 58 | 2.323 | 46.3 / 60.1 / 21.2 | 59.85 |
| 41 / 56 | 2.314 | 9.1 / 77.3 / 15.0 | 59.40 |
| 41 / 57 (CI run of commit 2e2e7d6) | 2.324 | 6.4 / 53.9 / 11.4 | 59.93 |
| 41 / 59 | 2.343 | 43.3 / 25.3 / 39.1 | 59.69 |
| 42 / 56 | 2.326 | 28.6 / 2.9 / 21.6 | 60.79 |
| 42 / 58 | 2.345 | 19.2 / 39.5 / 17.6 | 60.11 |
| 43 / 60 (kept) | 2.380 | 3.1 / 6.3 / 2.1 | 60.71 |

The pair kept brings the guard back to its earlier 2.40 ns at ss_cold, where the integral latency
keeps a margin of 0.27 ns (0.22 ns with 41 and 57 um); of the nine pairs run, it alone agreed at every
corner. Its tt period
is 1.84 ns, and the recovery at tt, a stretch row, runs 0.7 ns over its 60 ns (60.71 ns in the CI
run of commit 2fe29ae, whose figures are those of the README). Guard alone on the
drawn and extracted timer: 1.838 / 2.396 / 1.599 ns at tt / ss_cold / ff_hot and 2.412 ns at
ss_cold and 125 C (`signoff sim`, commit 2fe29ae). The guard runs about 1.15 times longer at high
than at low resistors, against 1.11 before, so at the ss_cold_low_rc crossing the integral latency
misses (doc/crossings.md).

## Ripple at the ss_cold_low_rc crossing: 32.4 mV in a longer run
The crossing's ripple had been taken as met on one 420 ns steady run at a 20 ps step (19.9 mV,
`make crossings`, commit 2fe29ae). Longer runs at that crossing and 2 mA, measured from 200 to
600 ns with the comparator and timer extracted (`signoff sim` of typed-out copies of the steady
bench, the circuit of commit 681aa52), gave:

| largest step | VIN source, VOUT start | ripple, mV |
|---|---|---|
| 10 ps | 0.5 Ohm, 1.35 V | 19.987 |
| 5 ps | 0.5 Ohm, 1.35 V | 19.985 |
| 10 ps | 0.1 Ohm, 1.4 V | 19.932 |
| 5 ps | 0.1 Ohm, 1.4 V | 19.903 |
| 20 ps | 0.1 Ohm, 1.4 V | 32.441 |

Cause: where the limit cycle puts VOUT near the comparator's trip point at CLK's rise, the
decision is slow and CLK stays high longer, so that period stretches while 2 mA drains the 300 pF
at about 6.7 mV a ns; in the 32.4 mV run such stretched periods recur from about 350 ns on. Which
runs visit those points hangs on the time step, the source resistance and the starting voltage,
so one run that stays clear proves little. Fix: none yet in the circuit. `make crossings` keeps
the 10 ps case (steady_10ps) and the 20 ps case with VIN through 0.1 Ohm (steady_low_rin), and
the ripple at this crossing is listed in signoff/pending with 32.4 mV.

## Comparator layout: implant 0.115 um from the latch's diffusion
The latch rows' nsdm and psdm were drawn to a fixed half-width of 1.43 um about the latch's
centre, while the right-hand islands reach 1.44 um, so both implants enclosed those islands by
0.115 um against the kit's 0.125 um (n/psd.5a) at four places. signoff's drc, which runs the kit's
KLayout deck and Magic, passed it; the kit's KLayout deck holds no such rule. Fix: the implants
and the threshold layer are drawn from the islands' own far edge, and `make layout-check`
(scripts/implant_enclosure.py, in `make test`) checks n/psd.5a and 5b on both drawn blocks. The
extracted comparator netlist is unchanged.
