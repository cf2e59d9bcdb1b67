* Unit bias bench

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include cells/unit_bias.sp
.include cells/driver_row.sp
.include cells/power_array.sp

* Supply the bias
* VIN from {vdd} through the supply grid's 0.5 Ohm, VREF behind 5 kOhm; a
* zero-volt source reads the bias's own current.
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
vref vref_src 0 1.4
rref vref_src VREF 5k
vbias VIN vin_bias 0
xbias vin_bias VREF VGON 0 unit_bias

* Copy one pass unit
* Its gate sits on VGON and its drain at the regulated level.
vunit unit_drain 0 1.4
xunit VGON VIN unit_drain power_array_unit

* Drive the proportional units
* The whole driver row and array are placed; THERM is held low, so only GP
* moves, loaded by the five proportional units' gates. UP comes through the
* kit inverters, rises at 20 ns and falls at 1020 ns.
vup up_src 0 pwl(0 0 20n 0 20.1n {vdd} 1020n {vdd} 1020.1n 0)
xup1 up_src 0 0 VIN VIN up_b sky130_fd_sc_hd__inv_1
xup2 up_b 0 0 VIN VIN UP sky130_fd_sc_hd__inv_4
xlow VIN 0 0 VIN VIN therm_low sky130_fd_sc_hd__inv_1
xdrv therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ therm_low therm_low therm_low therm_low therm_low therm_low therm_low therm_low
+ UP G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20
+ G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VGON VIN 0 driver_row
vout VOUT 0 1.4
xpass G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20
+ G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 GP VIN VOUT power_array
cw_vgon VGON 0 20f

* Break the loop of a second bias
* The replica's gate is fed from VGON through a large inductor (closed at
* DC) and driven through a large capacitor (open loop in the ac run).
vin_open VIN open_supply 0
xreplica_open open_supply open_gate open_drain 0 unit_bias_replica
xamplifier_open open_supply VREF open_drain open_vgon 0 unit_bias_amplifier
lbreak open_vgon open_gate 1e6
cinject open_gate open_inject 1
vinject open_inject 0 dc 0 ac 1

* Ramp the supply of a third bias
* VIN and VREF rise from 0 together in 1 us, with the same source
* resistances.
vramp ramp_src 0 pwl(0 0 1u {vdd})
rramp ramp_src ramp_vin 0.5
vref_ramp ramp_ref_src 0 pwl(0 0 1u 1.4)
rref_ramp ramp_ref_src ramp_vref 5k
xbias_ramp ramp_vin ramp_vref ramp_vgon 0 unit_bias

.control
set num_threads=1

* Read the operating point
op
let i_unit = i(vunit)*1e3
let i_bias = i(vbias)*1e6
let vgon_dc = v(VGON)
echo "i_unit_ma = $&i_unit"
echo "i_bias_ua = $&i_bias"
echo "vgon_v = $&vgon_dc"
let shortfall = (v(VREF) - v(xbias.DRAIN))*1e3
echo "drain_shortfall_mv = $&shortfall"
set shortfall_mv = "$&shortfall"

* Measure the loop gain
* Where the replica cannot reach its reference even with VGON at ground
* (ss_cold), the loop rests saturated and has no crossover to measure.
ac dec 40 100 1g
let loop = -v(open_vgon)/v(open_gate)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_dc find loop_db at=100
echo "loop_dc_db = $&loop_dc"
if $shortfall_mv < 5
  if loop_dc < 10
    echo "ERROR: loop gain below 10 dB at 100 Hz in regulation"
    quit 1
  end
  meas ac f_cross when loop_db=0 fall=1
  meas ac phase_cross find loop_deg at=$&f_cross
  let ugf = f_cross/1e6
  let margin = 180 + phase_cross
  echo "ugf_mhz = $&ugf"
  echo "phase_margin_deg = $&margin"
else
  echo "loop saturated, replica drain $shortfall_mv mV below VREF"
end

* Switch the proportional units on and off
* Close the broken loop first: its huge inductor and capacitor stall the
* transient at ss_cold.
* GP's fall is timed on a short run in 10 ps steps.
alter lbreak = 1e-9
alter cinject = 1e-15
tran 10p 60n
meas tran supply find v(VIN) at=19n
meas tran vgon_before find v(VGON) at=19n
let half = supply/2
let gp_on = vgon_before + 0.1*(supply - vgon_before)
meas tran t_up when v(UP)=$&half rise=1 from=19n
meas tran t_gp when v(GP)=$&gp_on fall=1 from=19n
let gp_fall = (t_gp - t_up)*1e12
echo "gp_fall_ps = $&gp_fall"

* Follow VGON after the gate charge of five units
* VGON moves over tens of ns, so this run takes steps of up to 100 ps.
tran 10p 1100n 0 100p
meas tran supply find v(VIN) at=19n
meas tran vgon_before find v(VGON) at=19n
let half = supply/2
meas tran t_up when v(UP)=$&half rise=1 from=19n
meas tran vgon_top max v(VGON) from=20n to=1000n
let back = vgon_before + 0.1*(vgon_top - vgon_before)
meas tran t_back when v(VGON)=$&back fall=1 from=$&t_up
meas tran vgon_bottom min v(VGON) from=$&t_back to=1000n
meas tran vgon_end find v(VGON) at=1000n
let kick = (vgon_top - vgon_before)*1e3
let recover = (t_back - t_up)*1e9
let ring = (vgon_before - vgon_bottom)*1e3
let rest = (vgon_end - vgon_before)*1e3
echo "vgon_kick_mv = $&kick"
echo "vgon_recover_ns = $&recover"
echo "vgon_ring_mv = $&ring"
echo "vgon_rest_mv = $&rest"

* Start from a supply ramp
tran 2n 30u
meas tran vgon_final find v(ramp_vgon) at=30u
meas tran vgon_ramp_peak max v(ramp_vgon) from=0 to=30u
let deviation = abs(v(ramp_vgon) - vgon_final)
meas tran settled when deviation=2m cross=last
if settled > 29u
  echo "ERROR: VGON not settled within 29 us of the supply ramp"
  quit 1
end
let settle = (settled - 1u)*1e6
echo "vgon_ramp_v = $&vgon_final"
echo "vgon_ramp_peak_v = $&vgon_ramp_peak"
echo "vgon_settle_us = $&settle"
.endc
.end
