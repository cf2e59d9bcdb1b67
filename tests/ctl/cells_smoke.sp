* Controller kit-cell smoke run

* Load the kit and the cell netlist (signoff-free run at tt)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/controller/ldo_controller_cells.sp
.temp 27

* Set the corner's supply and loop timing
* UP changes one decision time after each CLK_CTL rise, as the timer's UP latch
.param vdd = 1.8
.param period = 1.75n
.param high = 0.75n
.param decision = 0.5n
.param first_edge = 5n
.param edge = 60p
.param climb = 12
.param toggles = 24
.csparam period = {period}
.csparam first_edge = {first_edge}
.csparam climb = {climb}
.csparam toggles = {toggles}

* Supplies behind 0.5 ohm: the controller and its input drivers each on
* their own, for their currents
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5
Vcontrol control_supply 0 {vdd}
Rcontrol control_supply vctl 0.5
Vdrive drive_supply 0 {vdd}
Rdrive drive_supply vdrv 0.5

* Drive the inputs from kit inverters (sources are the inverse of the signals)
* reset released 2 ns before the first edge; UP high for the climb, then
* toggling every period, the limit cycle
Vclock clock_n 0 pulse({vdd} 0 {first_edge} {edge} {edge} {high - edge} {period})
Vreset reset_n 0 pwl(0 {vdd} {first_edge - 2n} {vdd} {first_edge - 2n + edge} 0)
Vup up_n 0 pulse(0 {vdd} {first_edge + (climb - 1) * period + decision} {edge} {edge} {period - edge} {2 * period})
Xclock clock_n 0 0 vdrv vdrv clk_ctl sky130_fd_sc_hd__inv_2
Xreset reset_n 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2
Xup up_n 0 0 vdrv vdrv up sky130_fd_sc_hd__inv_2

* Place the controller
Xcontroller clk_ctl rst_n up t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vctl 0 ldo_controller_cells

* Load each THERM with a driver-row inverter
* Sized as the driver row's unit inverter (1.68 / 0.84 um); 10 fF stands for
* the unit's gate wire
.subckt row_inverter A Y VIN VSS
xp Y A VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwire Y VSS 10f
.ends row_inverter

Xl0 t0 g0 vin 0 row_inverter
Xl1 t1 g1 vin 0 row_inverter
Xl2 t2 g2 vin 0 row_inverter
Xl3 t3 g3 vin 0 row_inverter
Xl4 t4 g4 vin 0 row_inverter
Xl5 t5 g5 vin 0 row_inverter
Xl6 t6 g6 vin 0 row_inverter
Xl7 t7 g7 vin 0 row_inverter
Xl8 t8 g8 vin 0 row_inverter
Xl9 t9 g9 vin 0 row_inverter
Xl10 t10 g10 vin 0 row_inverter
Xl11 t11 g11 vin 0 row_inverter
Xl12 t12 g12 vin 0 row_inverter
Xl13 t13 g13 vin 0 row_inverter
Xl14 t14 g14 vin 0 row_inverter
Xl15 t15 g15 vin 0 row_inverter
Xl16 t16 g16 vin 0 row_inverter
Xl17 t17 g17 vin 0 row_inverter
Xl18 t18 g18 vin 0 row_inverter
Xl19 t19 g19 vin 0 row_inverter
Xl20 t20 g20 vin 0 row_inverter
Xl21 t21 g21 vin 0 row_inverter
Xl22 t22 g22 vin 0 row_inverter
Xl23 t23 g23 vin 0 row_inverter
Xl24 t24 g24 vin 0 row_inverter
Xl25 t25 g25 vin 0 row_inverter
Xl26 t26 g26 vin 0 row_inverter
Xl27 t27 g27 vin 0 row_inverter
Xl28 t28 g28 vin 0 row_inverter
Xl29 t29 g29 vin 0 row_inverter
Xl30 t30 g30 vin 0 row_inverter
Xl31 t31 g31 vin 0 row_inverter

* Read the outputs (bench probes only)
* code: outputs above half supply; bubbles: a high output above a low one;
* undecided: outputs between 10% and 90% of the supply
.param h = {vdd / 2}
Bcode code 0 V = u(v(t0)-h)+u(v(t1)-h)+u(v(t2)-h)+u(v(t3)-h)+u(v(t4)-h)+u(v(t5)-h)+u(v(t6)-h)
+ +u(v(t7)-h)+u(v(t8)-h)+u(v(t9)-h)+u(v(t10)-h)+u(v(t11)-h)+u(v(t12)-h)+u(v(t13)-h)+u(v(t14)-h)
+ +u(v(t15)-h)+u(v(t16)-h)+u(v(t17)-h)+u(v(t18)-h)+u(v(t19)-h)+u(v(t20)-h)+u(v(t21)-h)+u(v(t22)-h)
+ +u(v(t23)-h)+u(v(t24)-h)+u(v(t25)-h)+u(v(t26)-h)+u(v(t27)-h)+u(v(t28)-h)+u(v(t29)-h)+u(v(t30)-h)
+ +u(v(t31)-h)
Bbubbles bubbles 0 V = u(v(t1)-h)*u(h-v(t0))+u(v(t2)-h)*u(h-v(t1))+u(v(t3)-h)*u(h-v(t2))
+ +u(v(t4)-h)*u(h-v(t3))+u(v(t5)-h)*u(h-v(t4))+u(v(t6)-h)*u(h-v(t5))+u(v(t7)-h)*u(h-v(t6))
+ +u(v(t8)-h)*u(h-v(t7))+u(v(t9)-h)*u(h-v(t8))+u(v(t10)-h)*u(h-v(t9))+u(v(t11)-h)*u(h-v(t10))
+ +u(v(t12)-h)*u(h-v(t11))+u(v(t13)-h)*u(h-v(t12))+u(v(t14)-h)*u(h-v(t13))+u(v(t15)-h)*u(h-v(t14))
+ +u(v(t16)-h)*u(h-v(t15))+u(v(t17)-h)*u(h-v(t16))+u(v(t18)-h)*u(h-v(t17))+u(v(t19)-h)*u(h-v(t18))
+ +u(v(t20)-h)*u(h-v(t19))+u(v(t21)-h)*u(h-v(t20))+u(v(t22)-h)*u(h-v(t21))+u(v(t23)-h)*u(h-v(t22))
+ +u(v(t24)-h)*u(h-v(t23))+u(v(t25)-h)*u(h-v(t24))+u(v(t26)-h)*u(h-v(t25))+u(v(t27)-h)*u(h-v(t26))
+ +u(v(t28)-h)*u(h-v(t27))+u(v(t29)-h)*u(h-v(t28))+u(v(t30)-h)*u(h-v(t29))+u(v(t31)-h)*u(h-v(t30))
.param lo = {0.1 * vdd}
.param hi = {0.9 * vdd}
Bundecided undecided 0 V = u(v(t0)-lo)*u(hi-v(t0))+u(v(t1)-lo)*u(hi-v(t1))+u(v(t2)-lo)*u(hi-v(t2))
+ +u(v(t3)-lo)*u(hi-v(t3))+u(v(t4)-lo)*u(hi-v(t4))+u(v(t5)-lo)*u(hi-v(t5))+u(v(t6)-lo)*u(hi-v(t6))
+ +u(v(t7)-lo)*u(hi-v(t7))+u(v(t8)-lo)*u(hi-v(t8))+u(v(t9)-lo)*u(hi-v(t9))+u(v(t10)-lo)*u(hi-v(t10))
+ +u(v(t11)-lo)*u(hi-v(t11))+u(v(t12)-lo)*u(hi-v(t12))+u(v(t13)-lo)*u(hi-v(t13))
+ +u(v(t14)-lo)*u(hi-v(t14))+u(v(t15)-lo)*u(hi-v(t15))+u(v(t16)-lo)*u(hi-v(t16))
+ +u(v(t17)-lo)*u(hi-v(t17))+u(v(t18)-lo)*u(hi-v(t18))+u(v(t19)-lo)*u(hi-v(t19))
+ +u(v(t20)-lo)*u(hi-v(t20))+u(v(t21)-lo)*u(hi-v(t21))+u(v(t22)-lo)*u(hi-v(t22))
+ +u(v(t23)-lo)*u(hi-v(t23))+u(v(t24)-lo)*u(hi-v(t24))+u(v(t25)-lo)*u(hi-v(t25))
+ +u(v(t26)-lo)*u(hi-v(t26))+u(v(t27)-lo)*u(hi-v(t27))+u(v(t28)-lo)*u(hi-v(t28))
+ +u(v(t29)-lo)*u(hi-v(t29))+u(v(t30)-lo)*u(hi-v(t30))+u(v(t31)-lo)*u(hi-v(t31))

.control
set num_threads=1
save v(code) v(bubbles) v(undecided) v(clk_ctl) v(up) i(Vcontrol) i(Vdrive)
let edges = climb + toggles
let stop = first_edge + edges * period
tran 5p $&stop

* Check the reset code before the first edge
let misses = 0
let reset_code = -1
meas tran reset_code find v(code) at=4.8n
if reset_code <> 0
  echo cells_smoke: code $&reset_code before the first edge, expected 0
  let misses = misses + 1
end

* Check every output just before each next edge
* UP for the climb, then down and up in turn
let k = 1
while k <= edges
  if k <= climb
    let expected = k
  else
    let expected = climb - 1 + (k - climb + 1) % 2
  end
  let at_time = first_edge + k * period - 0.15e-9
  * A failed measurement keeps its old value: start from an impossible one
  let code_k = -1
  let bubbles_k = -1
  let undecided_k = -1
  meas tran code_k find v(code) at=$&at_time
  meas tran bubbles_k find v(bubbles) at=$&at_time
  meas tran undecided_k find v(undecided) at=$&at_time
  if code_k <> expected | bubbles_k <> 0 | undecided_k <> 0
    echo cells_smoke: edge $&k code $&code_k bubbles $&bubbles_k undecided $&undecided_k, expected code $&expected
    let misses = misses + 1
  end
  let k = k + 1
end

* Average the controller's and its input drivers' currents over the whole
* limit cycles (the drivers charge the CLK_CTL, UP and RST_N wires and pins)
let window_start = first_edge + climb * period
let icontrol = 1
let idrive = 1
meas tran icontrol avg i(Vcontrol) from=$&window_start to=$&stop
meas tran idrive avg i(Vdrive) from=$&window_start to=$&stop
let ictl_ua = -icontrol * 1e6
let idrive_ua = -idrive * 1e6
let checked = edges + 1
print ictl_ua idrive_ua checked misses
if misses = 0
  echo cells_smoke PASS
  quit 0
end
echo cells_smoke FAIL
quit 1
.endc
.end
