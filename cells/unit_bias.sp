* Unit current bias

* Replica of a pass unit and its reference
* Twenty fingers of the pass unit's width in series carry about 1/45 of a
* unit and stay in the unit's model bin, so they follow it across process.
* The series stack misses the unit's drain-induced barrier lowering, so the
* reference falls with VIN - VREF: R1 sets VREF/R1 and R2 from VIN takes
* (VIN - VREF)/R2 of it.
.subckt unit_bias_replica VIN VGATE DRAIN VSS
xf0 n1 VGATE VIN VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.9 pd=3.1 ps=6.78 $ unit finger: same bin, same L
xf1 n2 VGATE n1 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf2 n3 VGATE n2 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf3 n4 VGATE n3 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf4 n5 VGATE n4 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf5 n6 VGATE n5 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf6 n7 VGATE n6 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf7 n8 VGATE n7 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf8 n9 VGATE n8 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf9 n10 VGATE n9 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf10 n11 VGATE n10 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf11 n12 VGATE n11 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf12 n13 VGATE n12 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf13 n14 VGATE n13 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf14 n15 VGATE n14 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf15 n16 VGATE n15 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf16 n17 VGATE n16 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf17 n18 VGATE n17 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf18 n19 VGATE n18 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.45 as=0.45 pd=3.1 ps=3.1
xf19 DRAIN VGATE n19 VIN sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.9 as=0.45 pd=6.78 ps=3.1

* R1, about 175 kOhm at tt: 8.0 uA at VREF
xr1a DRAIN r1a VSS sky130_fd_pr__res_high_po w=0.35 l=43.4
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=43.4
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=43.4
xr1d r1c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43.4

* R2, about 280 kOhm at tt: 3.6 uA/V off the reference
xr2a VIN r2a VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2c r2b r2c VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2d r2c r2d VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2e r2d r2e VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2f r2e DRAIN VSS sky130_fd_pr__res_high_po w=0.35 l=46.5

* Estimate wire loads
cw_drain DRAIN VSS 3f
.ends unit_bias_replica

* Amplifier and VGON driver
* The input pair holds the replica's drain at VREF. X drives the sink
* through Mq and the Y mirror, so a rise of VGON raises the sink current
* far beyond its bias (charge from the driver row only ever pushes VGON
* up). The pull-up mirrors the diode side.
.subckt unit_bias_amplifier VIN VREF DRAIN VGON VSS

* Input pair and tail
xin_d P DRAIN S VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.7 uA for gm, long for offset
xin_r X VREF S VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail S VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3.4 uA with its gate on VREF, no bias branch

* Mirror load
* Low-threshold so that P and X stay above the tail node at 1.62 V and -40 C.
xload_d P P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_r X P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Lag network
* Holds the mid-band gain at X to about 600 kOhm times the pair's gm for
* phase margin and leaves the full gain at DC, so Mq's bias sets no offset.
xrx1 X rx1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrx2 rx1 Z VSS sky130_fd_pr__res_high_po w=0.35 l=300
xclag Z P sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF: lag zero near 400 kHz, below every corner's crossover

* Sink path
xmq Y X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half a load: 0.85 uA at balance, far more when X falls
xmirror Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink VGON Y VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.5 ad=1.71 as=1.71 pd=12.34 ps=12.34 $ 14 x the mirror: balances the pull-up, pulls VGON near ground at ss_cold

* Pull-up
xpull VGON P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7 x a load: about 6 uA, twice that while VGON is low

* Decouple VGON
* 43.2 pF takes five proportional units' 70 fC with 1.6 mV and holds the
* step's changes in driver-row charge while the loop follows them.
xc0 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Estimate wire loads
cw_p P VSS 2f
cw_x X VSS 2f
cw_s S VSS 2f
cw_y Y VSS 2f
cw_z Z VSS 1f
.ends unit_bias_amplifier

.subckt unit_bias VIN VREF VGON VSS
xreplica VIN VGON DRAIN VSS unit_bias_replica
xamplifier VIN VREF DRAIN VGON VSS unit_bias_amplifier
.ends unit_bias
