* Timer timeout bench

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include cells/timer.sp

* Supply and enable
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
xen_drv en_src 0 0 VIN VIN en_b sky130_fd_sc_hd__inv_1
xen_buf en_b 0 0 VIN VIN EN sky130_fd_sc_hd__inv_1

* Hold the outputs at the latch's metastable level
* The bench stands in for a comparator that never decides. While CLK is
* high both outputs sit at the metastable level through the latch's
* output resistance; once CLK falls, a reset switch like the latch's own
* pulls them to 0, so the timer must wait for a real reset.
vmeta meta_src 0 {0.36*vdd}
rop meta_src OUTP 5k
rom meta_src OUTM 5k
xclk_in CLK 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_4
xrp OUTP clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm OUTM clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cop OUTP 0 5f
com OUTM 0 5f

* Load the outputs with their next stages
* The controller's inputs load UP with 80 fF, CLK_CTL with 46 fF and RST_N
* with 140 fF (routed, rtl/controller_cosim.inc).
xdut OUTP OUTM EN CLK UP CLK_CTL RST_N VIN 0 timer
cclk CLK 0 8f
cup UP 0 80f
cctl CLK_CTL 0 46f
crst RST_N 0 140f

* Run the guard alone on a second timer
* Kit inverters drive its OUTP from its own CLK, as a comparator that
* decides at once, so its period is the guard with the rise after it.
xgd1 GCLK 0 0 VIN VIN gclk_b sky130_fd_sc_hd__inv_1
xgd2 gclk_b 0 0 VIN VIN GOUTP sky130_fd_sc_hd__inv_1
rgm GOUTM 0 5k
cgp GOUTP 0 5f
cgm GOUTM 0 5f
xguard GOUTP GOUTM EN GCLK GUP GCLK_CTL GRST_N VIN 0 timer
cgclk GCLK 0 8f
cgup GUP 0 80f
cgctl GCLK_CTL 0 46f
cgrst GRST_N 0 140f

.csparam half={vdd/2}

.control
set num_threads=1
tran 5p 45n

* Measure the third cycle after enable
meas tran t_rise when v(CLK)=half rise=3
meas tran t_fall when v(CLK)=half fall=3
meas tran t_next when v(CLK)=half rise=4
meas tran t_out when v(OUTP)=0.2 fall=3
meas tran ctl_swing pp v(CLK_CTL) from=$&t_rise to=$&t_next
let timeout_ns = (t_fall - t_rise)*1e9
let clk_low_ns = (t_next - t_fall)*1e9
let out_reset_ns = (t_out - t_fall)*1e9
let ctl_swing_mv = ctl_swing*1e3
echo "timeout_ns = $&timeout_ns"
echo "clk_low_ns = $&clk_low_ns"
echo "out_reset_ns = $&out_reset_ns"
echo "ctl_swing_mv = $&ctl_swing_mv"

* Write the guard alone for its measurement
let vin = v(VIN)
let clk = v(GCLK)
let clk_ctl = v(GCLK_CTL)
set wr_singlescale
set wr_vecnames
wrdata guard.txt vin clk clk_ctl
.endc
.end
