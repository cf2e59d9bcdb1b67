* Double-tail comparator

.subckt comparator CLK INP INM OUTP OUTM VIN VSS

* Buffer the latch clock
* The preamplifier takes CLK at the pin and the latch tail waits one
* inverter for CLKB, so the latch tail is not yet on while the Di
* pull-downs still hold both outputs at 0. Starting the tail with the
* preamplifier burned about a third of each decision's energy in that
* fight. The pin carries about 6 fF of gate.
xcb_p clkb CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcb_n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* Preamplify
* Narrow tail limits the pair's current, so the pair runs at a low
* overdrive and its gm/Id sets the gain into the Di nodes. The layout
* draws one 0.42 um finger, the narrowest the kit allows, in each mirrored
* half, so the tail is 0.84 um rather than 0.8 um.
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* WL = 2 um2 holds the offset to 12 mV at 3 sigma; L = 0.5 keeps the
* overlap and junction on the Di nodes small
xinp di_p INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinm di_m INM tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* smallest precharge that still resets Di ahead of the outputs; its
* overlap couples the CLK edge onto Di
xpre_p di_p CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_m di_m CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch
* The balanced level must stay below the completion NOR's threshold, so
* the low-threshold NMOS pair is as strong as the tail and PMOS pair
* together; it also keeps gm high at that low level when slow and cold.
* The pairs are no wider than the timer's input load needs, since the
* balanced state's current through both sides sets most of the energy.
xltail top clkb VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp_p OUTP OUTM top VIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlp_m OUTM OUTP top VIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xln_p OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln_m OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Off dummies at the ends of the PMOS pair's fingers, as drawn: gate and
* outer side on VIN keep their junctions off the latch tail node
xlp_d1 top VIN VIN VIN sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.206 as=0.413 pd=1.58 ps=3.16
xlp_d2 top VIN VIN VIN sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.206 as=0.413 pd=1.58 ps=3.16
xlp_d3 top VIN VIN VIN sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.206 as=0.413 pd=1.58 ps=3.16
xlp_d4 top VIN VIN VIN sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.206 as=0.413 pd=1.58 ps=3.16
* Di-driven pull-downs hold the outputs at 0 in reset and pass the
* preamplified difference into the latch; narrow, as they load Di
xdi_p OUTP di_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdi_m OUTM di_m VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Hold VREF against kickback
* 2 x 625 um2 gives 2.5 pF nominal and 2.2 pF at the low capacitor corner
xref1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends comparator
