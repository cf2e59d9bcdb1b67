* Completion, rearm and timeout timer

* Gate library of the timer. Devices are at L = 0.15 um unless a
* threshold or a capacitance sets another length.
.subckt timer_inv A Y VIN VSS
* light gate for latch feedback and local nets
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timer_inv

.subckt timer_inv4 A Y VIN VSS
* four times the light gate, for nets that leave the timer
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends timer_inv4

.subckt timer_inv2 A Y VIN VSS
* twice the light gate, to drive the UP driver's inputs
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends timer_inv2

.subckt timer_nand2 A B Y VIN VSS
xpa Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pair doubled to match the inverter
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
.ends timer_nand2

.subckt timer_nand2_light A B Y VIN VSS
* minimum devices, for latches whose edges set no loop delay
xpa Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.42
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.42 ps=1.42
.ends timer_nand2_light

.subckt timer_nand3_light A B C Y VIN VSS
* minimum devices, for latches whose edges set no loop delay
xpa Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc Y C VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.42
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.42 ps=0.42
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.42 ps=1.42
.ends timer_nand3_light

.subckt timer_nor2 A B Y VIN VSS
* series pair at four times the inverter's width
xpa m A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.68
xpb Y B m VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.68 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timer_nor2

.subckt timer_tap A Y VIN VSS
* ramp sense: a light minimum gate loads the ramp little and drives only
* the next gate
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timer_tap

.subckt timer OUTP OUTM EN CLK UP CLK_CTL RST_N VIN VSS

* Buffer enable
xen1 EN enb VIN VSS timer_inv
xen2 enb eni VIN VSS timer_inv
xrst1 eni rstb VIN VSS timer_inv
xrst2 rstb RST_N VIN VSS timer_inv4

* Detect completion
* The NOR's threshold sits near 0.84 V at tt with both inputs equal, above
* the latch's balanced level, so two balanced outputs never read as a
* decision. DONE_N drives the rearm gate directly, without buffers.
xdp1 dm OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.44 pd=6.58 ps=3
xdp2 done_n OUTM dm VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.44 as=0.87 pd=3 ps=6.58
* pull-downs a little over the minimum to speed done_n's fall; wider ones
* pull the threshold down toward the balanced latch level
xdn1 done_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46
xdn2 done_n OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46

* Latch the decision
* skewed to about 0.91 V at tt, above the NOR's threshold
xsp1 sp_n OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsn1 sp_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 sm_n OUTM VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsn2 sm_n OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup1 sp_n upb upi VIN VSS timer_nand2_light
xup2 sm_n upi eni upb VIN VSS timer_nand3_light
* UP carries the controller's eight select copies and their wire (about
* 80 fF) and the proportional driver's input, so its driver is doubled
xup3 upi up_d VIN VSS timer_inv2
xup4 up_d UP VIN VSS timer_inv4
xup5 up_d UP VIN VSS timer_inv4

* Rearm the comparator clock
* Reset-dominant latch in one complex gate: DONE_N or TO_N low forces the
* clock low at once; the guard sets it once DONE_N is high again, the
* clock holds it. TO_N is also low while EN is low.
* the decision's pull-up starts the clock's fall, so it alone is sized up
xap1 clkb done_n VIN VIN sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xap2 clkb to_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap3 am gok VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.42
xap4 clkb CLK am VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.42 ps=1.42
* stack of three at twice the minimum width
xan1 clkb done_n an1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xan2 an1 to_n an2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=0.84 ps=0.84
xan3 an2 gok VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
* holding device, minimum
xan4 an2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the comparator's clock pin and the ramp switches, about 18 fF
xckp CLK clkb VIN VIN sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xckn CLK clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* Run the period guard from CLK's rise
* The guard ramps fall from CLK's rise until the second one's tap fires.
* The tap sets a latch that CLK's rise clears, and the latch both rearms
* the clock and precharges the ramps for the next period, so the guard
* overlaps the evaluation and the comparator's reset. A timeout or a low
* EN holds the ramps precharged and the latch clear, so the guard
* restarts once the forced fall ends.
* gok_n = not (clkb and to_n and (ready or gok))
xkp1 gok_n clkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkp2 gok_n to_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp3 km ready VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.42
xkp4 gok_n gok km VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.42 ps=1.42
xkn1 gok_n clkb kn1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xkn2 kn1 to_n kn2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=0.84 ps=0.84
xkn3 kn2 ready VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
xkn4 kn2 gok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the latch and its output drive the rearm gate and both ramps' switches,
* so they are twice the light gate
xki gok_n gok VIN VSS timer_inv2
xkb gok gokb VIN VSS timer_inv2

* Run the guard as two ramps in turn
* Each ramp falls through high-resistance poly onto an NMOS gate, which
* stays inverted over the ramp's upper half at every corner. The poly's
* resistance rises about 9 % from -40 to 125 C; each tap's threshold rises
* with temperature and meets the ramp earlier, so at slow transistors and
* 1.62 V the guard is about as long hot as cold. The first ramp's tap is
* the guard's mid point and starts the second, whose tap ends the guard.
* Both are precharged in the few gates from the latch to CLK's rise, so
* their precharge switches are wide.
* the first ramp's precharge starts at the latch's inner node, which the
* second ramp's tap does not see, so the latch holds before its set goes
xhp ramp_h gok_n VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xht ramp_h to_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the two resistors set the guard to about 2.4 ns at ss_cold, 0.4 ns over
* the integral path's latency there, and as long at ss, 1.62 V and 125 C
xhr ramp_h hr VSS sky130_fd_pr__res_high_po w=0.35 l=43
* about 6 fF, inverted while the ramp is over the NMOS threshold
xhc VSS ramp_h VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* discharge switches at twice the minimum, so their resistance, which
* rises when hot, is a small part of the ramp's
xhn hr gok_n hm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xho hm to_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
* Low-threshold taps, the PMOS twice the NMOS's width at the PMOS's least
* length: the threshold sits at 0.46 to 0.53 of VIN over the corners and
* rises about 27 mV from -40 to 125 C at ss and 1.62 V, where a tap led by
* its NMOS falls 29 mV
xhtp mid ramp_h VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhtn mid ramp_h VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi mid mid_n VIN VSS timer_inv

* as wide as the first ramp's, to fill the same gate capacitor in time
xgp ramp_g gokb VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgt ramp_g to_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgr ramp_g gr VSS sky130_fd_pr__res_high_po w=0.35 l=60
xgc VSS ramp_g VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* starts when the first ramp's tap fires, and stops when the precharge
* clears it; twice the minimum, as the first ramp's switches
xgn gr mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp ready ramp_g VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn ready ramp_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Run the timeout ramp while CLK is high
* Precharged while CLK is low, then discharged through about 170 kOhm on
* about 11 fF: the tap fires about 2 ns after CLK rises at tt and 3.2 ns
* at ss_cold. The switch sits at the resistor's ground end, where its
* full gate drive keeps it well on.
xtp ramp_t CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtr ramp_t ts VSS sky130_fd_pr__res_high_po w=0.35 l=170
xtc ramp_t VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xtn ts CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtt1 ramp_t tap_t VIN VSS timer_tap
* The timeout pulse ends once CLK is low and the ramp is precharged.
xtt2 tap_t enb to_n VIN VSS timer_nor2

* Mask the controller clock after a timeout
* Set by the timeout and held through a low EN, cleared when CLK next
* rises, so neither a late decision that lands while CLK is forced low nor
* the first evaluation after enable can arm the controller clock.
xtm1 to_n tm_n tm VIN VSS timer_nand2
xtm2 clkb tm tm_n VIN VSS timer_nand2_light

* Arm the controller clock
* A timeout disarms it at once; the guard's mid tap arms it again in the
* first period that CLK started after the timeout, so ARM only changes
* where mid_n holds the controller clock low.
xar1 mid tm_n arm_n ar_s VIN VSS timer_nand3_light
xar2 ar_s arm_n arm VIN VSS timer_nand2_light
xar3 arm to_n arm_n VIN VSS timer_nand2_light

* Clock the controller
* CLK_CTL rises with CLK when armed and falls at the guard's mid tap, so
* both edges are set by CLK's rise and the guard, and UP has been stable
* since the decision before. The first ramp is precharged from the
* latch's inner node, two gates before CLK rises, so mid_n is high over
* the rise. TO_N in the holding branch clears CLK_CTL
* while EN is low, where the latch would otherwise hold either state.
* ccb = not (mid_n and (CLK and arm or CLK_CTL and to_n))
xcp1 ccb mid_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp2 cp1 CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xcp3 cp1 arm VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xcp4 ccb CLK_CTL cp1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
xcp5 ccb to_n cp1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
xcn1 ccb mid_n cn1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xcn2 cn1 CLK cn2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=0.84 ps=0.84
xcn3 cn2 arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
xcn4 cn1 CLK_CTL cn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.42
xcn5 cn4 to_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.42 ps=1.42
* drives the controller's eight clock gates and their wire, about 50 fF
xcbp CLK_CTL ccb VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcbn CLK_CTL ccb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends timer
