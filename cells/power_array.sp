* Power array

.subckt power_array G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VIN VOUT

* Integral units
Xunit0 G0 VIN VOUT power_array_unit
Xunit1 G1 VIN VOUT power_array_unit
Xunit2 G2 VIN VOUT power_array_unit
Xunit3 G3 VIN VOUT power_array_unit
Xunit4 G4 VIN VOUT power_array_unit
Xunit5 G5 VIN VOUT power_array_unit
Xunit6 G6 VIN VOUT power_array_unit
Xunit7 G7 VIN VOUT power_array_unit
Xunit8 G8 VIN VOUT power_array_unit
Xunit9 G9 VIN VOUT power_array_unit
Xunit10 G10 VIN VOUT power_array_unit
Xunit11 G11 VIN VOUT power_array_unit
Xunit12 G12 VIN VOUT power_array_unit
Xunit13 G13 VIN VOUT power_array_unit
Xunit14 G14 VIN VOUT power_array_unit
Xunit15 G15 VIN VOUT power_array_unit
Xunit16 G16 VIN VOUT power_array_unit
Xunit17 G17 VIN VOUT power_array_unit
Xunit18 G18 VIN VOUT power_array_unit
Xunit19 G19 VIN VOUT power_array_unit
Xunit20 G20 VIN VOUT power_array_unit
Xunit21 G21 VIN VOUT power_array_unit
Xunit22 G22 VIN VOUT power_array_unit
Xunit23 G23 VIN VOUT power_array_unit
Xunit24 G24 VIN VOUT power_array_unit
Xunit25 G25 VIN VOUT power_array_unit
Xunit26 G26 VIN VOUT power_array_unit
Xunit27 G27 VIN VOUT power_array_unit
Xunit28 G28 VIN VOUT power_array_unit
Xunit29 G29 VIN VOUT power_array_unit
Xunit30 G30 VIN VOUT power_array_unit
Xunit31 G31 VIN VOUT power_array_unit

* Proportional units, Kp = 5
* Each is equal to an integral unit. With the period guard, the drawn
* comparator and timer at ss_cold gave 19.1 / 10.5 / 20.4 / 15.6 mV of
* ripple for four to seven units; five keep the step's recovery inside
* 60 ns at three corners (doc/attempts.md).
Xprop0 GP VIN VOUT power_array_unit
Xprop1 GP VIN VOUT power_array_unit
Xprop2 GP VIN VOUT power_array_unit
Xprop3 GP VIN VOUT power_array_unit
Xprop4 GP VIN VOUT power_array_unit

* Wire estimates
* The array has no VSS pin and its straps run over its own n-well, so these go to VIN.
Cwire_gp GP VIN 2.2f $ wire estimate: GP strap across the proportional group, about 15 um
Cwire_vout VOUT VIN 10f $ wire estimate: VOUT strap along 35 units, about 100 um
.ends power_array

.subckt power_array_unit G VIN VOUT
XM VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 nf=2 $ 0.26 mA at VSD 0.22 V, ss, -40 C (unit sweep, 4% over 0.25 mA for strap drop)
+ ad=0.899 as=1.798 pd=6.78 ps=13.56 $ two 3.1 um fingers, VOUT drain strip shared in the middle
Cwire_g G VIN 1f $ wire estimate: gate strap inside the unit, about 5 um
.ends power_array_unit
