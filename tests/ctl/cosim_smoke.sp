* Controller cosimulation smoke run

* Load the kit and the wrapper (signoff-free run at tt)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/controller/controller_cosim_run.inc
.temp 27
.param vdd = 1.8

* Supply behind 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5

* Drive the inputs from kit inverters (sources are the inverse of the signals)
* clock: 1.5 ns period, 0.6 ns high; reset released at 5 ns; UP falls at 60 ns
Vclock clock_n 0 pulse({vdd} 0 2.9n 60p 60p 0.6n 1.5n)
Vreset reset_n 0 pwl(0 {vdd} 5n {vdd} 5.06n 0)
Vup up_n 0 pwl(0 0 60n 0 60.06n {vdd})
Xclock clock_n 0 0 vin vin clk_ctl sky130_fd_sc_hd__inv_2
Xreset reset_n 0 0 vin vin rst_n sky130_fd_sc_hd__inv_2
Xup up_n 0 0 vin vin up sky130_fd_sc_hd__inv_2

* Place the controller
Xcontroller clk_ctl rst_n up t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vin 0 controller_cosim

* Load each THERM with a driver-row-sized inverter
Xl0 t0 0 0 vin vin g0 sky130_fd_sc_hd__inv_2
Xl1 t1 0 0 vin vin g1 sky130_fd_sc_hd__inv_2
Xl2 t2 0 0 vin vin g2 sky130_fd_sc_hd__inv_2
Xl3 t3 0 0 vin vin g3 sky130_fd_sc_hd__inv_2
Xl4 t4 0 0 vin vin g4 sky130_fd_sc_hd__inv_2
Xl5 t5 0 0 vin vin g5 sky130_fd_sc_hd__inv_2
Xl6 t6 0 0 vin vin g6 sky130_fd_sc_hd__inv_2
Xl7 t7 0 0 vin vin g7 sky130_fd_sc_hd__inv_2
Xl8 t8 0 0 vin vin g8 sky130_fd_sc_hd__inv_2
Xl9 t9 0 0 vin vin g9 sky130_fd_sc_hd__inv_2
Xl10 t10 0 0 vin vin g10 sky130_fd_sc_hd__inv_2
Xl11 t11 0 0 vin vin g11 sky130_fd_sc_hd__inv_2
Xl12 t12 0 0 vin vin g12 sky130_fd_sc_hd__inv_2
Xl13 t13 0 0 vin vin g13 sky130_fd_sc_hd__inv_2
Xl14 t14 0 0 vin vin g14 sky130_fd_sc_hd__inv_2
Xl15 t15 0 0 vin vin g15 sky130_fd_sc_hd__inv_2
Xl16 t16 0 0 vin vin g16 sky130_fd_sc_hd__inv_2
Xl17 t17 0 0 vin vin g17 sky130_fd_sc_hd__inv_2
Xl18 t18 0 0 vin vin g18 sky130_fd_sc_hd__inv_2
Xl19 t19 0 0 vin vin g19 sky130_fd_sc_hd__inv_2
Xl20 t20 0 0 vin vin g20 sky130_fd_sc_hd__inv_2
Xl21 t21 0 0 vin vin g21 sky130_fd_sc_hd__inv_2
Xl22 t22 0 0 vin vin g22 sky130_fd_sc_hd__inv_2
Xl23 t23 0 0 vin vin g23 sky130_fd_sc_hd__inv_2
Xl24 t24 0 0 vin vin g24 sky130_fd_sc_hd__inv_2
Xl25 t25 0 0 vin vin g25 sky130_fd_sc_hd__inv_2
Xl26 t26 0 0 vin vin g26 sky130_fd_sc_hd__inv_2
Xl27 t27 0 0 vin vin g27 sky130_fd_sc_hd__inv_2
Xl28 t28 0 0 vin vin g28 sky130_fd_sc_hd__inv_2
Xl29 t29 0 0 vin vin g29 sky130_fd_sc_hd__inv_2
Xl30 t30 0 0 vin vin g30 sky130_fd_sc_hd__inv_2
Xl31 t31 0 0 vin vin g31 sky130_fd_sc_hd__inv_2

* Count the code (bench probe only)
Bcode code 0 V = u(v(t0)-0.9)+u(v(t1)-0.9)+u(v(t2)-0.9)+u(v(t3)-0.9)+u(v(t4)-0.9)+u(v(t5)-0.9)
+ +u(v(t6)-0.9)+u(v(t7)-0.9)+u(v(t8)-0.9)+u(v(t9)-0.9)+u(v(t10)-0.9)+u(v(t11)-0.9)+u(v(t12)-0.9)
+ +u(v(t13)-0.9)+u(v(t14)-0.9)+u(v(t15)-0.9)+u(v(t16)-0.9)+u(v(t17)-0.9)+u(v(t18)-0.9)+u(v(t19)-0.9)
+ +u(v(t20)-0.9)+u(v(t21)-0.9)+u(v(t22)-0.9)+u(v(t23)-0.9)+u(v(t24)-0.9)+u(v(t25)-0.9)+u(v(t26)-0.9)
+ +u(v(t27)-0.9)+u(v(t28)-0.9)+u(v(t29)-0.9)+u(v(t30)-0.9)+u(v(t31)-0.9)

.control
set num_threads=1
save v(code) v(clk_ctl) v(t0) v(t31)
tran 10p 120n

* Read the code between clocks
meas tran code_reset find v(code) at=4.5n
meas tran code_14 find v(code) at=14.2n
meas tran code_20 find v(code) at=20.2n
meas tran code_59 find v(code) at=59n
meas tran code_80 find v(code) at=80.2n
meas tran code_86 find v(code) at=86.2n
meas tran code_end find v(code) at=119n
meas tran therm0_rise when v(t0)=0.9 rise=1
meas tran clock_rise when v(clk_ctl)=0.9 rise=3

* Check climb, saturation and fall
let climb = code_20 - code_14
let fall = code_80 - code_86
let clock_to_therm_ns = (therm0_rise - clock_rise) * 1e9
print code_reset code_14 code_20 code_59 code_80 code_86 code_end climb fall clock_to_therm_ns
if code_reset = 0 & climb = 4 & code_59 = 32 & fall = 4 & code_end = 0
  echo cosim_smoke PASS
  quit 0
end
echo cosim_smoke FAIL
quit 1
.endc
.end
