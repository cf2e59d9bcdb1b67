* Steady-load loop bench

.param t_en=2n
.include benches/harness.inc

* Run the controller
.include rtl/controller_cosim.inc
xctl CLK_CTL RST_N UP THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 VIN 0 controller_cosim

* Load the rail
* The load starts at its final value; VOUT starts 50 mV below VREF.
iload VOUT 0 {iload}
.ic v(VOUT)=1.35

.control
set num_threads=1
save v(VIN) v(VREF) v(VOUT) v(xldo.CLK) v(UP) v(CLK_CTL) v(xldo.VGON) v(xldo.G0) v(xldo.G1) v(xldo.G2) v(xldo.G3) v(xldo.G4) v(xldo.G5) v(xldo.G6) v(xldo.G7) v(xldo.G8) v(xldo.G9) v(xldo.G10) v(xldo.G11) v(xldo.G12) v(xldo.G13) v(xldo.G14) v(xldo.G15) v(xldo.G16) v(xldo.G17) v(xldo.G18) v(xldo.G19) v(xldo.G20) v(xldo.G21) v(xldo.G22) v(xldo.G23) v(xldo.G24) v(xldo.G25) v(xldo.G26) v(xldo.G27) v(xldo.G28) v(xldo.G29) v(xldo.G30) v(xldo.G31) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(THERM7) v(THERM8) v(THERM9) v(THERM10) v(THERM11) v(THERM12) v(THERM13) v(THERM14) v(THERM15) v(THERM16) v(THERM17) v(THERM18) v(THERM19) v(THERM20) v(THERM21) v(THERM22) v(THERM23) v(THERM24) v(THERM25) v(THERM26) v(THERM27) v(THERM28) v(THERM29) v(THERM30) v(THERM31)
tran 20p 420n

* Write the waveforms for the measurement
let vin = v(VIN)
let vref = v(VREF)
let vout = v(VOUT)
let clk = v(xldo.CLK)
let therm0 = v(THERM0)
let therm1 = v(THERM1)
let therm2 = v(THERM2)
let therm3 = v(THERM3)
let therm4 = v(THERM4)
let therm5 = v(THERM5)
let therm6 = v(THERM6)
let therm7 = v(THERM7)
let therm8 = v(THERM8)
let therm9 = v(THERM9)
let therm10 = v(THERM10)
let therm11 = v(THERM11)
let therm12 = v(THERM12)
let therm13 = v(THERM13)
let therm14 = v(THERM14)
let therm15 = v(THERM15)
let therm16 = v(THERM16)
let therm17 = v(THERM17)
let therm18 = v(THERM18)
let therm19 = v(THERM19)
let therm20 = v(THERM20)
let therm21 = v(THERM21)
let therm22 = v(THERM22)
let therm23 = v(THERM23)
let therm24 = v(THERM24)
let therm25 = v(THERM25)
let therm26 = v(THERM26)
let therm27 = v(THERM27)
let therm28 = v(THERM28)
let therm29 = v(THERM29)
let therm30 = v(THERM30)
let therm31 = v(THERM31)
set wr_singlescale
set wr_vecnames
wrdata steady.txt vin vref vout clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31

* Write the controller clock and UP for their timing
let up = v(UP)
let clk_ctl = v(CLK_CTL)
wrdata clocking.txt vin up clk_ctl

* Write the unit gates for the integral path's latency
let vgon = v(xldo.VGON)
let g0 = v(xldo.G0)
let g1 = v(xldo.G1)
let g2 = v(xldo.G2)
let g3 = v(xldo.G3)
let g4 = v(xldo.G4)
let g5 = v(xldo.G5)
let g6 = v(xldo.G6)
let g7 = v(xldo.G7)
let g8 = v(xldo.G8)
let g9 = v(xldo.G9)
let g10 = v(xldo.G10)
let g11 = v(xldo.G11)
let g12 = v(xldo.G12)
let g13 = v(xldo.G13)
let g14 = v(xldo.G14)
let g15 = v(xldo.G15)
let g16 = v(xldo.G16)
let g17 = v(xldo.G17)
let g18 = v(xldo.G18)
let g19 = v(xldo.G19)
let g20 = v(xldo.G20)
let g21 = v(xldo.G21)
let g22 = v(xldo.G22)
let g23 = v(xldo.G23)
let g24 = v(xldo.G24)
let g25 = v(xldo.G25)
let g26 = v(xldo.G26)
let g27 = v(xldo.G27)
let g28 = v(xldo.G28)
let g29 = v(xldo.G29)
let g30 = v(xldo.G30)
let g31 = v(xldo.G31)
wrdata latency.txt vin vgon clk clk_ctl g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
.endc
.end
