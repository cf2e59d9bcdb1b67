* Load step bench

.param t_en=2n
.include benches/harness.inc

* Run the controller
.include rtl/controller_cosim.inc
xctl CLK_CTL RST_N UP THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 VIN 0 controller_cosim

* Step the load
* Three 1 to 4 mA steps in 1 ns, 131.7 ns apart, so each lands at another
* phase of the limit cycle. A zero-volt source in series reads the load.
.param t1=180n gap=131.7n high=70n
vsense VOUT vload 0
iload vload 0 pwl(0 1m
+ {t1} 1m {t1+1n} 4m {t1+high} 4m {t1+high+1n} 1m
+ {t1+gap} 1m {t1+gap+1n} 4m {t1+gap+high} 4m {t1+gap+high+1n} 1m
+ {t1+2*gap} 1m {t1+2*gap+1n} 4m {t1+2*gap+high} 4m {t1+2*gap+high+1n} 1m)
.ic v(VOUT)=1.4

.control
set num_threads=1
save v(VIN) v(UP) v(CLK_CTL) v(VOUT) i(vsense) v(xldo.VGON)
tran 20p 530n

* Print VGON's rest level, peak and movement after enable
meas tran vgon_rest find v(xldo.VGON) at=2n
meas tran vgon_high max v(xldo.VGON) from=2n
meas tran vgon_low min v(xldo.VGON) from=2n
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
let vout = v(VOUT)
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata step.txt vin vout iload

* Write the controller clock and UP for their timing
let up = v(UP)
let clk_ctl = v(CLK_CTL)
wrdata clocking.txt vin up clk_ctl
.endc
.end
