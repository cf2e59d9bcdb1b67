* Start-up bench

.param t_en=20n
.include benches/harness.inc

* Run the controller
.include rtl/controller_cosim.inc
xctl CLK_CTL RST_N UP THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 VIN 0 controller_cosim

* Load the rail
* A 1.4 kOhm load draws 1 mA at VREF and nothing at 0 V, like the lane's
* circuits, so VOUT can start from exactly zero.
rload VOUT 0 1.4k
.ic v(VOUT)=0

.control
set num_threads=1
save v(VIN) v(UP) v(CLK_CTL) v(VREF) v(VOUT) v(EN) v(xldo.VGON)
tran 20p 500n

* Print VGON's rest level, peak and movement after enable
meas tran vgon_rest find v(xldo.VGON) at=20n
meas tran vgon_high max v(xldo.VGON) from=20n
meas tran vgon_low min v(xldo.VGON) from=20n
if vgon_high < vgon_low
  echo "ERROR: VGON not read"
  quit 1
end
let vgon_rest_v = vgon_rest
let vgon_peak = (vgon_high - vgon_rest)*1e3
let vgon_move = (vgon_high - vgon_low)*1e3
echo "vgon_v = $&vgon_rest_v"
echo "vgon_peak_mv = $&vgon_peak"
echo "vgon_move_mv = $&vgon_move"

* Write the waveforms for the measurement
let vin = v(VIN)
let vref = v(VREF)
let vout = v(VOUT)
let en = v(EN)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vin vref vout en

* Write the controller clock and UP for their timing
let up = v(UP)
let clk_ctl = v(CLK_CTL)
wrdata clocking.txt vin up clk_ctl
.endc
.end
