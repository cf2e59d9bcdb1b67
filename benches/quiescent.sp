* Quiescent current bench

.param t_en=2n
.include benches/harness.inc

* Run the controller as the kit's cell transistors
* A zero-volt source in its supply reads the controller's own current.
.include build/controller/ldo_controller_cells.sp
vctl VIN vctl_pwr 0
xctl CLK_CTL RST_N UP THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 vctl_pwr 0 ldo_controller_cells

* Load the rail
* A zero-volt source in series reads the load current.
vsense VOUT vload 0
iload vload 0 {iload}
.ic v(VOUT)=1.4

.control
set num_threads=1
save v(VIN) v(VREF) v(VOUT) v(xldo.CLK) i(vin) i(vctl) i(vsense) @r.xldo.rs_cmp[i] @r.xldo.rs_tim[i] @r.xldo.rs_bias[i] @r.xldo.rs_drv[i]
tran 20p 180n

* Write the waveforms for the measurement
* The supply source's current is negative when it delivers. Each analog
* block's current is read in its supply strap.
let vin = v(VIN)
let vref = v(VREF)
let vout = v(VOUT)
let clk = v(xldo.CLK)
let iin = -i(vin)
let ictl = i(vctl)
let iload = i(vsense)
let icomparator = @r.xldo.rs_cmp[i]
let itimer = @r.xldo.rs_tim[i]
let ibias = @r.xldo.rs_bias[i]
let idriver = @r.xldo.rs_drv[i]
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt vin vref vout clk iin iload ictl icomparator itimer idriver ibias
.endc
.end
