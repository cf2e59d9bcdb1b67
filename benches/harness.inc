* LDO bench harness

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include cells/ldo_analog.sp

* Supply the IP
* VIN comes from {vdd} through the 0.5 Ohm of the supply grid; VREF from a
* 1.4 V reference with 5 kOhm of output resistance.
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
vref vref_src 0 1.4
rref vref_src VREF 5k

* Drive the enable
* Two kit inverters give EN a gate's real edge and source impedance.
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd})
xen_drv en_src 0 0 VIN VIN en_b sky130_fd_sc_hd__inv_1
xen_buf en_b 0 0 VIN VIN EN sky130_fd_sc_hd__inv_1

* Place the IP
xldo VIN VOUT VREF EN UP CLK_CTL RST_N THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 0 ldo_analog
