# Design failures

Each entry records a failure met while designing, its cause and the fix taken.

## Timer: ramp reset held on in every state
The first timer netlist followed its ramp-reset NAND3 with an inverter, so the ramps were held empty
while the loop ran and the clock never rose after enable. The NAND3 of the three active-low
conditions (decision, timeout, enable) is already the active-high reset. The extra inverter was
removed.

## Timer: period floor three times too long
With a PMOS current mirror biased from a diode and a 130 kOhm poly resistor, the floor ramp rose at
only 0.33 V/ns at tt. The PMOS diode's VSG of 1.2 V left 0.6 V across the resistor, so the bias was
4 uA instead of 8 uA, and at ss_cold it would have fallen by more than half again. The ramps were
changed to RC stages (a kit poly resistor charging a MIM capacitor to an inverter threshold), whose
delay depends on the resistor and capacitor corners but hardly on VIN, and the static bias current
went away with the mirror.

## Timer: slow tap on a heavily loaded net
The floor tap (a long-channel inverter) drove seven gates directly, so its output fell late and the
ramp overshot to 1.45 V before the clock rose. The tap is now a minimum inverter that drives only a
2x inverter, which drives the fan-out.

## Timer: timeout twice as long at ss_cold as at tt
The timeout ramp's series PMOS switch sat between the resistor and the capacitor. Near the tap its
VSG was only the ramp's distance from VIN, about 0.8 V, close to the PMOS threshold at ss_cold, so
the switch set the current: 5.2 ns at ss_cold against 2.6 ns at tt. Both ramps now have their switch
on the VIN side with a full VSG. Timeout after the fix: 1.85 / 2.88 / 1.42 ns (tt / ss_cold /
ff_hot, timer bench, schematic) with the earlier resistor length.
