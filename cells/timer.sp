* Completion, rearm and timeout timer

* Gate library of the timer. Devices are at L = 0.15 um unless a
* threshold or a starved current sets another length.
.subckt timer_inv A Y VIN VSS
* light gate for latch feedback and local nets
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timer_inv

.subckt timer_inv2 A Y VIN VSS
* twice the light gate, for the timer's own fan-out nets
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends timer_inv2

.subckt timer_inv4 A Y VIN VSS
* four times the light gate, for nets that leave the timer
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends timer_inv4

.subckt timer_nand2 A B Y VIN VSS
xpa Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pair doubled to match the inverter
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=0.84
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.84 ps=2.26
.ends timer_nand2

.subckt timer_nand3 A B C Y VIN VSS
xpa Y A VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc Y C VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series triple at three times the inverter's width
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.26
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=1.26 ps=1.26
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.26 ps=3.1
.ends timer_nand3

.subckt timer_nor2 A B Y VIN VSS
* series pair at four times the inverter's width
xpa m A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.68
xpb Y B m VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.68 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timer_nor2

.subckt timer_tap A Y VIN VSS
* ramp sense: a light minimum gate loads the ramp little and drives only
* the next inverter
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
* The NOR's threshold sits near 0.94 V at tt, above the latch's metastable
* level, so two balanced outputs never read as a decision.
xdp1 dm OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.44 pd=6.58 ps=3
xdp2 done_n OUTM dm VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.44 as=0.87 pd=3 ps=6.58
* minimum pull-down keeps the threshold high and the outputs lightly loaded
xdn1 done_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 done_n OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* one light load on DONE_N, then a buffer for the logic's fan-out
xdone done_n done VIN VSS timer_inv
xdone2 done dn VIN VSS timer_inv2

* Latch the decision
* skewed to about 0.93 V, the same margin over the metastable level as the NOR
xsp1 sp_n OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 sp_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 sm_n OUTM VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 sm_n OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup1 sp_n upb upi VIN VSS timer_nand2
xup2 sm_n upi eni upb VIN VSS timer_nand3
xup3 upi up_d VIN VSS timer_inv
xup4 up_d UP VIN VSS timer_inv4

* Run the floor stage
* An RC ramp to an inverter threshold near VIN/2 takes about 0.7 RC at
* any supply, so the floor moves only with the kit's resistor and
* capacitor corners. About 19 kOhm on the MIM, the switch and the resistor's
* own capacitance gives about 0.45 ns of ramp at tt.
* The series switch opens during the reset, so no crowbar current
* flows. It sits on the VIN side, where its full VSG keeps it well on.
xfp fs rrst VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfr fs ramp_f VSS sky130_fd_pr__res_high_po w=0.35 l=20
xfc ramp_f VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* reset switch empties the ramp within the comparator's reset
xfn ramp_f rrst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xft1 ramp_f fa VIN VSS timer_tap
xft2 fa tap_f VIN VSS timer_inv2
xft3 tap_f tapf_n VIN VSS timer_inv2

* Run the timeout stage
* Held empty until the floor tap, then the same RC law: 80 kOhm on
* about 24 fF fires about 2 ns after the clock rises at tt.
xtp ts tapf_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtr ts ramp_t VSS sky130_fd_pr__res_high_po w=0.35 l=85
xtc ramp_t VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtn ramp_t tapf_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtt1 ramp_t ta VIN VSS timer_tap
xtt2 ta tap_t VIN VSS timer_inv

* Latch the timeout
* set by the timeout tap, cleared once the floor stage has emptied, so
* the timeout is a pulse that restarts the ramp
xto1 tapf_n tob to VIN VSS timer_nor2
xto2 tap_t to tob VIN VSS timer_nor2
xto3 to to_n VIN VSS timer_inv

* Reset the ramp on a decision, a timeout or while disabled
* A decision resets the floor ramp only until CLK falls, so the floor
* runs while the comparator resets instead of after it. The NAND of the
* three active-low conditions is the active-high reset.
xrd done CLK dec_n VIN VSS timer_nand2
xrr dec_n to_n eni rrst VIN VSS timer_nand3

* Rearm the comparator clock
* Reset-dominant latch in one complex gate: any of DONE_N, TO_N or EN low
* forces the clock low at once; the floor tap sets it, the clock holds it.
xap1 clkb dn VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 clkb to_n VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap3 clkb eni VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap4 am tap_f VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1
xap5 clkb CLK am VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1 ps=2.58
* series stack of four at about twice the inverter's width
xan1 clkb dn an1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1
xan2 an1 to_n an2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1 ps=1
xan3 an2 eni an3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1 ps=1
xan4 an3 tap_f VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1 ps=2.58
xan5 an3 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1 ps=2.58
xclk clkb CLK VIN VSS timer_inv4

* Mask the controller clock after a timeout
* Set by the timeout, cleared when CLK next rises, so a late decision
* that lands while CLK is forced low cannot clock the controller.
xtm1 to_n tmb tm VIN VSS timer_nand2
xtm2 clkb tm eni tmb VIN VSS timer_nand3
xtm3 tm tm_n VIN VSS timer_inv

* Clock the controller
* CLK_CTL falls at a decision and rises with the floor tap, a whole floor
* after CLK has fallen, so its low phase is never shorter than the floor
* even when a timeout cuts the comparator's reset short, and UP has been
* stable for a whole floor at the rising edge. Set (floor reached, no
* decision) and reset (a decision, unmasked) are never asserted together.
* While the timeout mask is set a decision cannot pull it low, so a
* timeout gives no edge.
xcs tap_f dn cs_n VIN VSS timer_nand2
xcr done tm_n cr_n VIN VSS timer_nand2
xcl1 cs_n ccb cc VIN VSS timer_nand2
xcl2 cr_n cc ccb VIN VSS timer_nand2
xcb1 cc ccd VIN VSS timer_inv
* drives the controller's clock gates, about 11 fF
xcb2 ccd CLK_CTL VIN VSS timer_inv2

* Estimate wire loads
cw1 done_n VSS 1f
cw20 dn VSS 3f
cw2 done VSS 2f
cw3 upi VSS 1f
cw4 upb VSS 1f
cw5 ts VSS 1f
cw6 ramp_f VSS 1f
cw7 ramp_t VSS 1f
cw8 tap_f VSS 3f
cw9 tapf_n VSS 3f
cw10 tap_t VSS 1f
cw11 to_n VSS 2f
cw12 rrst VSS 2f
cw21 dec_n VSS 1f
cw13 clkb VSS 1f
cw14 tm_n VSS 1f
cw15 cc VSS 1f
cw16 eni VSS 3f
cw17 sp_n VSS 1f
cw18 sm_n VSS 1f
cw19 CLK VSS 4f
.ends timer
