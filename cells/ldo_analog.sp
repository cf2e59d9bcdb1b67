* LDO analog level

.include cells/comparator.sp
.include cells/timer.sp
.include cells/unit_bias.sp
.include cells/driver_row.sp
.include cells/power_array.sp
.include cells/cout.sp

.subckt ldo_analog VIN VOUT VREF EN UP CLK_CTL RST_N THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 VSS

* Strap each block to the supply grid
* About 100 um of a 3 um met4 strap each; the power array sits on the grid.
rs_cmp VIN VIN_CMP 0.2
rs_tim VIN VIN_TIM 0.2
rs_bias VIN VIN_BIAS 0.2
rs_drv VIN VIN_DRV 0.2

* Compare VOUT with VREF
xcomp CLK VREF VOUT OUTP OUTM VIN_CMP VSS comparator

* Time the loop
xtimer OUTP OUTM EN CLK UP CLK_CTL RST_N VIN_TIM VSS timer

* Bias the on-gate level
* unit_bias runs from power-up, whatever EN, so VGON has settled before
* EN releases the loop.
xbias VIN_BIAS VREF VGON VSS unit_bias

* Drive and pass
xdrv THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 UP G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VGON VIN_DRV VSS driver_row
xpass G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VIN VOUT power_array
xcout VOUT VSS cout

* Estimate wire loads
* The comparator and timer sit side by side; UP runs about 150 um to the
* driver row, the sense line from the array's centre about 100 um, VGON
* about 150 um along the driver row.
cw_clk CLK VSS 3f
cw_outp OUTP VSS 1f
cw_outm OUTM VSS 1f
cw_up UP VSS 20f
cw_sense VOUT VSS 15f
cw_vgon VGON VSS 20f
.ends ldo_analog
