* Pass unit parameters for the real-number model

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supply the bias, driver row and array as in the whole circuit
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
vref vref_src 0 1.4
rref vref_src VREF 5k
xbias VIN VREF VGON_BIAS 0 unit_bias

* Move VGON under the driver row for its slope
vgon_shift VGON_BIAS VGON 0
cw_vgon VGON 0 20f

* Hold eight units on and switch the ninth
* THERM8 rises at 20 ns and falls at 60 ns; UP rises at 100 ns and falls
* at 140 ns. Both come through kit inverters.
xhigh 0 0 0 VIN VIN therm_high sky130_fd_sc_hd__inv_1
xlow VIN 0 0 VIN VIN therm_low sky130_fd_sc_hd__inv_1
vstep step_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xstep1 step_src 0 0 VIN VIN step_b sky130_fd_sc_hd__inv_1
xstep2 step_b 0 0 VIN VIN THERM8 sky130_fd_sc_hd__inv_1
vup up_src 0 pwl(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0)
xup1 up_src 0 0 VIN VIN up_b sky130_fd_sc_hd__inv_1
xup2 up_b 0 0 VIN VIN UP sky130_fd_sc_hd__inv_4
xdrv therm_high therm_high therm_high therm_high therm_high therm_high therm_high therm_high
+ THERM8 therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ UP G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20
+ G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VGON VIN 0 driver_row

* Hold VOUT and read the array's current
vout VOUT 0 1.4
xpass G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20
+ G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VIN VOUT power_array

* Read the output capacitor on its own
vcout COUT_TOP 0 dc 1.4 ac 1
xcout COUT_TOP 0 cout

.control
set num_threads=1

* Read the array's slopes with eight units on
op
let i_eight = i(vout)*1e6
echo "i_eight_ua = $&i_eight"
dc vout 1.39 1.41 0.01
let i_array = i(vout)*1e6
let slope = (i_array[2] - i_array[0])/0.02/8
echo "di_dvout_ua_per_v = $&slope"
* The shift lowers VGON as it rises
dc vgon_shift -5m 5m 5m
let i_array = i(vout)*1e6
let slope = -(i_array[2] - i_array[0])/0.01/8
echo "di_dvgon_ua_per_v = $&slope"

* Read the output capacitor at 1 MHz
ac lin 1 1meg 1meg
let c_out = -imag(i(vcout))/(2*pi*1e6)*1e12
echo "c_out_pf = $&c_out"

* Switch one unit, then the proportional units
tran 10p 180n
let vin = v(VIN)
let therm8 = v(THERM8)
let up = v(UP)
let vgon = v(VGON)
let iarray = i(vout)
set wr_singlescale
set wr_vecnames
wrdata unit.txt vin therm8 up vgon iarray
.endc

.end
