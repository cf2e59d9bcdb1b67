* Timer timeout and late decision bench

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

* Load the corner, the timer and the controller cells
* corner.inc is written by benches/timeout_sweep.py: the corner's models,
* supply and temperature, the timer's netlist and the kit's cells.
.include corner.inc
.include build/controller/ldo_controller_cells.sp

* Set the decision timing
* The climb makes four UP decisions and ends while CLK is low; the fifth
* evaluation is the swept one. t_cross is the centre of the decision
* switch's gate edge; the defaults, far past the run, keep the climb on
* (for the run that times the corner) and leave the swept evaluation to
* time out.
.param edge = 50p
.param climb_end = 1
.param t_cross = 1
.param decide = 0.3n

* Supply and enable
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xen_drv en_src 0 0 VIN VIN en_b sky130_fd_sc_hd__inv_1
xen_buf en_b 0 0 VIN VIN EN sky130_fd_sc_hd__inv_1

* Hold the outputs at the latch's metastable level
* As in the timer bench: the latch's output resistance holds both outputs
* at the metastable level while CLK is high, a reset switch like the
* latch's own pulls them to 0 once CLK falls.
vmeta meta_src 0 {0.36*vdd}
rop meta_src OUTP 5k
rom meta_src OUTM 5k
xclk_in CLK 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_4
xrp OUTP clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm OUTM clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cop OUTP 0 5f
com OUTM 0 5f

* Decide UP through a switch
* The switch's gate is on from the start for the climb (one UP decision
* each evaluation), off at climb_end, then on at t_cross for one decision.
* In series, a switch on the inverted clock stands for the latch's own
* evaluation: a decision pulls OUTP up only while CLK is high, and a
* decision caught by a falling CLK is cut off as the reset switch opens.
vdec dec_src 0 pwl(0 0 {climb_end - edge/2} 0 {climb_end + edge/2} {vdd}
+ {t_cross - edge/2} {vdd} {t_cross + edge/2} 0
+ {t_cross + decide - edge/2} 0 {t_cross + decide + edge/2} {vdd})
rdec dec_src dec_g 100
* four times the reset switch, so a decision reaches about 1.6 V
xdec dec_m dec_g VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeval OUTP clk_b dec_m VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdec dec_m 0 1f

* Place the timer with its clock load
* 8 fF stands for the comparator's clock gates; UP's 20 fF for its wire
* to the driver row
xdut OUTP OUTM EN CLK UP CLK_CTL RST_N VIN 0 timer
cclk CLK 0 8f
cup UP 0 20f

* Drive the proportional units' gate driver from UP
* as the driver row's, with about 75 fF of six units' gates on its output
xprop UP gp VIN 0 prop_driver
cgp gp 0 75f
.subckt prop_driver A Y VIN VSS
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
.ends prop_driver

* Place the controller on the timer's UP, CLK_CTL and RST_N
Xcontroller CLK_CTL RST_N UP t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 VIN 0 ldo_controller_cells

* Load each THERM with a driver-row inverter
* Sized as the driver row's unit inverter (1.68 / 0.84 um); 10 fF stands for
* the unit's gate wire
.subckt row_inverter A Y VIN VSS
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwire Y VSS 10f
.ends row_inverter

Xl0 t0 g0 VIN 0 row_inverter
Xl1 t1 g1 VIN 0 row_inverter
Xl2 t2 g2 VIN 0 row_inverter
Xl3 t3 g3 VIN 0 row_inverter
Xl4 t4 g4 VIN 0 row_inverter
Xl5 t5 g5 VIN 0 row_inverter
Xl6 t6 g6 VIN 0 row_inverter
Xl7 t7 g7 VIN 0 row_inverter
Xl8 t8 g8 VIN 0 row_inverter
Xl9 t9 g9 VIN 0 row_inverter
Xl10 t10 g10 VIN 0 row_inverter
Xl11 t11 g11 VIN 0 row_inverter
Xl12 t12 g12 VIN 0 row_inverter
Xl13 t13 g13 VIN 0 row_inverter
Xl14 t14 g14 VIN 0 row_inverter
Xl15 t15 g15 VIN 0 row_inverter
Xl16 t16 g16 VIN 0 row_inverter
Xl17 t17 g17 VIN 0 row_inverter
Xl18 t18 g18 VIN 0 row_inverter
Xl19 t19 g19 VIN 0 row_inverter
Xl20 t20 g20 VIN 0 row_inverter
Xl21 t21 g21 VIN 0 row_inverter
Xl22 t22 g22 VIN 0 row_inverter
Xl23 t23 g23 VIN 0 row_inverter
Xl24 t24 g24 VIN 0 row_inverter
Xl25 t25 g25 VIN 0 row_inverter
Xl26 t26 g26 VIN 0 row_inverter
Xl27 t27 g27 VIN 0 row_inverter
Xl28 t28 g28 VIN 0 row_inverter
Xl29 t29 g29 VIN 0 row_inverter
Xl30 t30 g30 VIN 0 row_inverter
Xl31 t31 g31 VIN 0 row_inverter

.control
set num_threads=1

* Take the timing and the output file from the command line
* (ngspice -D climb_end=... -D t_cross=... -D t_stop=... -D out=...);
* the run stops at 30 ns unless t_stop is given
if $?climb_end
  alterparam climb_end = $climb_end
end
if $?t_cross
  alterparam t_cross = $t_cross
end
reset
if $?t_stop
  set stop_time = $t_stop
else
  set stop_time = 30n
end
if $?out
  set table = $out
else
  set table = timeout_sweep.txt
end

* Keep only the written vectors
save v(clk) v(clk_ctl) v(outp) v(up) v(vin) v(xdut.to_n) v(t0) v(t1) v(t2) v(t3)
+ v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17)
+ v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 20p $stop_time

* Write the clocks, the decision, the timeout and every THERM (TO_N is a
* probe inside the timer, labelled in its layout)
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata $table v(clk) v(clk_ctl) v(outp) v(up) v(vin) v(xdut.to_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21)
+ v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
echo "timeout_sweep: wrote $table"
quit 0
.endc
.end
