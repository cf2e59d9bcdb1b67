Design review
=============

The plan was reviewed before design by reading and hand arithmetic. Each finding below gives its
failing case, its severity, the fix taken in the circuit or logic, and the test or run that covers
it. A second round of findings (S1 to S4) came later from a reading of the plan against the
specification. A third (F1 to F8) came from the first whole circuit's figures at three corners,
a fourth (G1 to G4) from the revised plan with unit_bias and the per-block budgets, and a fifth
(H1 to H6) from building the real-number model, the controller's benches and its flow. Figures quoted here are schematic figures from the runs named in the last column;
the results table in the README gives the figures of the last ``make test`` run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Steady 2 mA, every corner: the code and the 300 pF form two integrators with about one
       period of latency, giving a 50 to 240 mV limit cycle, and at ff_hot the code clamps at 0.
     - blocks ripple and stability
     - Proportional path: four units equal to the array's, switched by the UP latch through the
       driver row at every decision. The count comes from sweeps of one to six units
       (``make kp-sweep``, figures in doc/attempts.md). Ripple at 2 mA is still 31.6 mV at ff_hot
       (pending).
     - ``steady`` at 0.5, 2 and 4 mA at each corner, started 50 mV below VREF, printing ripple and
       code span over whole limit cycles; ``make kp-sweep`` at tt
   * - R2
     - Kickback from the comparator's tail draws 3 to 4 fC from the 5 kOhm VREF source at every
       clock, reading VREF low by 16 to 60 mV.
     - risks regulation and vout_error
     - 2.5 pF of MIM on the comparator's VREF input inside the cell.
     - ``comparator`` prints the trip point with the loop's source impedances (-0.16 / -0.37 /
       0.49 mV at tt / ss_cold / ff_hot); ``steady`` vout_err_mv at 0.5 and 4 mA
   * - R3
     - ss_cold: at large overdrive the controller clock interval can be shorter than the
       register path of a counter; cosimulation checks no setup.
     - risks regulation, undershoot, start-up
     - Thermometer shift register of reset flops with both outputs, one mux2i level a bit; a
       group's enable looks two bits either side, so its path has two clocks; the timer spaces
       controller clocks by a whole loop period (see S2).
     - OpenSTA at every Liberty corner (``make controller-sta``) against the shortest controller
       clock interval and pulses that ``steady`` prints (ctl_interval_min_ns, ctl_high_min_ns,
       ctl_low_min_ns); ``make cells-smoke`` runs the cell netlist as transistors; ``make ss-cells-step`` runs the
       step bench at ss_cold with the controller as cell transistors (not in CI; last run
       45 min: worst undershoot 77.7 mV, recovery 52.3 ns, against 99.7 mV and 40.6 ns with the
       cosimulated controller in the CI run)
   * - R4
     - tt: clocking 32 flops a cycle costs 1.5 pJ.
     - risks input_current
     - Flops clocked by groups of four, only where neighbouring bits differ.
     - ``quiescent`` with the controller as cell transistors on its own supply source, printing
       ictl_ua
   * - R5
     - A decision just after the timeout makes a runt controller clock.
     - product fault
     - A timeout mask, set by the timeout and cleared only when CLK next rises, keeps a late
       decision from pulling the controller clock low while CLK is forced low. The controller
       clock falls at a decision and rises with the floor tap, so its low phase holds the clock's
       fall and a whole floor even when a timeout cuts the comparator's reset short, and its high
       phase holds a decision. A first version that rose at the comparator's reset gave low
       phases of 0.234 ns at tt in the timeout sweep and 0.66 ns at ss_cold in ``steady``,
       against the flops' 0.21 and 0.63 ns.
     - ``make timeout-sweep`` (tt, not in CI): a decision stepped from 300 ps before to 300 ps
       after the timeout in 20 ps steps with the controller as cell transistors. Last run:
       decisions up to 200 ps before the timeout move the code by one unit, later ones are
       masked, narrowest controller clock low phase 0.857 ns, high 2.113 ns, largest code change
       per clock 1, no THERM between the rails; rows ctl_pulse_low and ctl_pulse_high hold the
       narrowest pulses at ss_cold to 1.3 times the flops' 0.63 ns; ``timer`` prints ctl_swing_mv (no controller
       clock edge through repeated timeouts); ``steady`` prints the narrowest controller clock
       pulses at every corner
   * - R6
     - ss_cold: kit-like gates make the rearm about 1.8 ns and the period 2.7 ns.
     - risks loop_period
     - Skewed custom gates; rearm through a reset-dominant latch in one complex gate.
     - ``comparator`` prints t_fall_ns, t_reset_ns and t_rearm_ns; ``steady`` period_ns at every
       corner
   * - R7
     - tt: the loop runs at about 1.05 ns and input current exceeds 400 uA.
     - blocks input_current
     - Period floor from an RC ramp in the timer, restarted when CLK falls, so it runs while the
       comparator resets; an RC delay to an inverter threshold hardly moves with VIN.
     - ``quiescent`` prints period_ns beside iq_ua (1.39 ns, 475.8 uA: still open, pending)
   * - R8
     - ss_cold: the undershoot depends on the limit cycle's phase at the step.
     - risks undershoot
     - Proportional path (R1); three steps spaced off the limit-cycle period, worst reported.
     - ``step`` at each corner
   * - R9
     - A timer bench with equal inputs decides after about 1.2 ns and never times out.
     - blocks timeout
     - The bench drives OUTP and OUTM at the metastable level through the latch's output
       resistance and pulls them to 0 after CLK falls, as the latch's reset does.
     - ``timer`` at every corner, printing timeout_ns and clk_low_ns; a missing rearm fails
   * - R10
     - tt, 1 mA: the 300 pF's charge change over the window reads as 40 to 90 uA.
     - risks input_current
     - Window over whole limit cycles; C times the change of VOUT over the window is removed.
     - ``quiescent`` (dq_ua printed); ``tests/test_measure.py`` has a known-answer case
   * - S1
     - UP changes at the same moment as the controller clock edge that samples it, so the shift
       register can split at a group edge and freeze.
     - product fault
     - The controller clock rises with the floor tap after the decision that set UP, and samples
       that decision; UP then holds until the next decision, at least one decision time later.
       Every group whose window has unequal bits is clocked.
     - Rows ctl_up_setup and ctl_up_hold of signoff/ldo.toml hold ``steady``'s up_setup_min_ns and
       up_hold_min_ns at every corner to the controller's UP setup and hold at ss_n40C_1v60
   * - S2
     - The floor timed from CLK rise does not bound the interval between controller clocks.
     - risks regulation at ss_cold
     - Each controller clock edge comes with the floor tap, and the floor ramp restarts when CLK
       falls after a decision, so the interval between two edges is at least one decision,
       the clock's fall and the floor, however long the decision before it took. ``steady`` prints the
       shortest interval seen.
     - Row ctl_interval holds ``steady``'s ctl_interval_min_ns at ss_cold to the controller's
       register path at ss_n40C_1v60 (1.729 ns)
   * - S3
     - After a timeout the timer cannot sense the comparator's reset and rearms after a runt low
       time; a bench with outputs held at the metastable level rewards that.
     - risks regulation
     - A timeout resets the floor ramp, so CLK stays low for a whole floor, several times the
       comparator's reset time. The timer bench lets the outputs fall after CLK does and prints
       the low time.
     - Row rearm_after_timeout holds ``timer``'s clk_low_ns at every corner to 0.5 ns, 1.3 times
       the comparator's slowest reset (``comparator`` t_reset_ns, 0.38 ns at ss_cold)
   * - S4
     - The controller's energy was added up wrongly; input current and ripple cannot both be met
       at the planned period.
     - risks input_current and ripple
     - Controller energy taken from the transistor-level run, not the plan's sum.
     - ``quiescent`` ictl_ua and iq_ua
   * - F1
     - A pass unit carried 0.24 / 0.62 / 1.06 mA at ss_cold / tt / ff_hot, so four proportional
       units exceeded the 2 mA load at tt and ff_hot, the code rested at 0 and the loop was a
       bang-bang of the proportional path (31.6 mV of ripple at ff_hot).
     - blocks ripple
     - unit_bias: a replica of twenty unit fingers in series, held at VREF by an amplifier,
       sets the on-gate level VGON; the driver row pulls on gates to VGON. A unit now carries
       0.254 / 0.286 / 0.296 mA at ss_cold / tt / ff_hot, and ripple at 2 mA is 18.0 / 13.8 /
       12.6 mV (schematic, ``scripts/kp_sweep.sh``, six units).
     - Row unit_current holds ``unit_bias``'s i_unit_ma to 0.19 to 0.31 mA at every corner;
       ``make crossings`` runs it at the six crossings (doc/crossings.md)
   * - F2
     - tt, 1 mA: 477 uA beyond the load, 239 of it in the timer, which drew charge through the
       whole cycle.
     - blocks input_current
     - The timer was rebuilt with fewer gates switching every cycle (the completion NOR drives
       the rearm gate directly, both ramps switch on CLK, no timeout latch or ramp reset
       gates): 127.7 uA. Total 420.7 uA at tt, 1 mA on the schematic; the controller now draws
       165.8 uA because the code moves at nearly every period once the unit is held near
       0.25 mA. With both blocks drawn the total is 424.1 uA (timer 150.0, comparator 109.0,
       controller 129.5 at the longer 1.51 ns period). Not met: pending with five attempts in
       doc/attempts.md.
     - ``quiescent`` prints iq_ua beside each block's current, read in its supply strap
       (ictl_ua, icomparator_ua, itimer_ua, idriver_ua, ibias_ua)
   * - F3
     - ss_cold, 2 mA: the 300 to 400 ns window held three limit cycles while the swing was
       still decaying, so the ripple depended on where the window fell.
     - risks ripple and stability
     - steady runs to 420 ns and is measured over every whole limit cycle after 200 ns; the
       measurement fails with fewer than ten and prints the ripple of each half of the window
       (35 cycles at ss_cold and 114 at ff_hot in a 1.2 us trial run, halves within 0.3 mV).
       The window was 300 to 600 ns until CI's time was cut: the 29 steady waveforms of the CI
       run of 4a2a001 (extracted comparator and timer), measured again over 200 to 400 ns, held
       11 to 31 whole cycles and moved vout_err by at most 0.5 mV; the last of them settled at
       176 ns (tt, 4 mA, a mismatch sample). ss_cold at 4 mA showed a 20.7 mV burst after
       400 ns that the shorter window doesn't hold (11.1 mV over 200 to 400 ns); that load is
       held by stability's 40 mV. ss_cold at 0.5 mA held 11 cycles there, one over the least,
       so the run goes on to 420 ns.
     - ``steady`` at every corner and load; ``tests/test_measure.py`` cases steady_nine_cycles
       (fails), steady_decaying and steady_growing (halves differ)
   * - F4
     - tt and ff_hot, 0.5 and 2 mA: the code rested at 0, so the integral path did nothing in
       steady state.
     - risks ripple, undershoot and model_agreement
     - F1. The code's minimum at 2 mA is 3 / 2 / 2 at ss_cold / tt / ff_hot (six units).
     - Row code_min holds ``steady``'s code_min at 2 mA to at least 1 at every corner
   * - F5
     - ss_cold: period 2.36 ns and decision 1.005 ns on the schematic, before any wiring.
     - risks loop_period and decision_time once extracted
     - The timer's rearm was shortened with its energy cut (F2): period 2.23 ns at ss_cold and
       2 mA, decision 1.004 ns on the schematic. With both blocks drawn and extracted the
       decision is 1.230 ns and the period 2.83 ns at ss_cold, after six attempts
       (doc/attempts.md). Not met: pending.
     - ``comparator`` and ``steady`` at ss_cold on the extracted blocks in ``make test``
   * - F6
     - The crossings of process, supply, temperature and the resistor and capacitor corners
       were never run.
     - risks every row at a corner not yet run
     - ``make crossings`` runs the comparator, timer and unit_bias benches and steady at 2 mA
       at six crossings, outside CI, on the schematic.
     - ``make crossings``, recorded in doc/crossings.md
   * - F7
     - Mismatch ran only on the whole loop at tt; the trip point and the balanced level's margin
       below the completion threshold were not run with mismatch at ss_cold.
     - risks decision_time, timeout and regulation
     - The comparator bench probes the completion threshold on a second copy of the timer and
       prints vmeta_margin_mv beside trip_mv and t_decide_ns. At ss_cold, extracted, ten seeds
       give a trip point of -19.6 to 24.6 mV (met), a margin of 42.3 to 131.8 mV (one seed under
       50 mV, pending) and a decision of 1.168 to 1.305 ns (pending with F5).
     - Rows trip_point_mismatch, balanced_margin_mismatch and decision_time_mismatch, ten
       fixed seeds at tt, ss_cold and ff_hot
   * - F8
     - The proportional count was chosen at tt alone.
     - risks ripple and stability at ss_cold
     - Swept again from four to eight units at three corners with VGON in place; six kept,
       since four let a 1 to 4 mA step ring past 70 ns at tt and ff_hot and eight gave 23 mV
       of ripple at ss_cold.
     - ``scripts/kp_sweep.sh`` (steady and step), recorded in doc/attempts.md
   * - G1
     - ff_hot, 1 to 4 mA step: the driver row's gate charge only ever pushes VGON up, and a
       slow bias lets it ride high.
     - risks undershoot, ripple, stability and vout_error
     - 43 pF of MIM on VGON and a sink that the amplifier drives far beyond its bias; unit_bias
       runs whatever EN is. VGON still moves 10.5 to 15 mV through the step bench (it rises
       about 10 mV over the first 80 ns of switching and falls again during the steps), against
       10 mV. Not met: pending.
     - Row vgon_movement holds ``step``'s vgon_move_mv; ``startup`` prints vgon_peak_mv;
       ``unit_bias`` prints the kick, recovery and ringing after six units' gate charge and
       its phase margin with the loop broken (69.8 degrees at tt, 77.2 at ff_hot)
   * - G2
     - ff_hot, 1.98 V: pull-downs with their sources on VGON lose most of their overdrive.
     - risks ripple and undershoot at ff_hot
     - Low-threshold pull-downs 1.5 times wider than at a ground source.
     - ``unit_bias`` prints gp_fall_ps (104 ps at ff_hot, 61 ps at ss_cold); ``steady`` and
       ``step`` at ff_hot
   * - G3
     - tt, 1 mA: the blocks as budgeted add to about 423 uA once extracted.
     - blocks input_current as budgeted
     - Budgets against the schematic's figures: comparator 96.5 (90), timer 127.7 (110),
       controller 165.8 (110), driver row 8.3 (25), unit_bias 22.4 (25) uA; extracted, 109.0,
       150.0, 129.5, 13.0 and 22.5 uA. Not met; see F2.
     - ``quiescent`` at tt, 1 mA, with each block's current
   * - G4
     - ss_cold: a 2.3 ns schematic period leaves too little for extraction.
     - risks loop_period extracted
     - 2.23 ns at ss_cold on the schematic. The drawn comparator, measured before the timer was
       drawn, gave a 1.173 ns decision with the first timer and 1.032 ns with the rebuilt one on
       its schematic. The drawn timer adds about 0.2 ns to the decision and 0.45 ns to the period
       even folded to 67 fF of wiring (1.230 and 2.68 ns); the floor went back to 98 um for the
       ripple at the ss_cold_low_rc crossing (2.83 ns). Not met: pending.
     - ``steady`` and ``comparator`` at ss_cold, extracted
   * - H1
     - The printed equation 3 of the double-tail delay paper adds a current to a ratio of
       charge over capacitance, so it gives no time in any corner's units.
     - blocks the model
     - The linear time is the root of C_load Vo = -b t + g_m6,7 I_M2,3 t^2 / (2 C_D) at V_thn,
       b = g_m6,7 VDD - I_M10,11, written out in rtl/ldo_model.sv.
     - ``model`` bench at every corner; ``ctl_bench`` checks the equations against hand values
   * - H2
     - tt and ss_cold: with the block runs' figures, equation 2 takes Di to ground (0.111 and
       0.130 ns) before the outputs reach V_thn, and the first model stopped there.
     - blocks model_agreement
     - Pull-down current held at zero once Di reaches ground, the latch tail charging the outputs
       the rest of the way; equation 4 at the shorter time. Model decision at 1 mV 0.433 / 1.350
       / 0.306 ns beside 0.501 / 1.262 / 0.402 ns from the transistors (tt / ss_cold / ff_hot).
     - ``model`` prints t_decide_ns and t_decide_transistor_ns
   * - H3
     - ss_cold, 1 to 4 mA step: the worst of three undershoots depends on the limit cycle's phase
       at each step. The same transistor deck with more nodes saved gave 86.5 mV against 60.1 mV.
     - risks model_agreement at every corner
     - None in the circuit; the model follows the same stimulus and reports both figures per
       step. The model is 27.9 mV above the transistors at ss_cold after three attempts (doc/
       attempts.md); pending.
     - ``model`` at ss_cold; ``make model-phase``
   * - H4
     - Power-up: CLK_CTL rested high while EN was low (it now rests low, M1), so RST_N released under a high controller
       clock. The kit's flop model turns that release into X when no clock gate has latched yet;
       silicon sees no edge.
     - note
     - None needed in the circuit. The reset test releases under a high clock only where the gates
       have latched a code, and under a low clock otherwise.
     - ``ctl_reset`` (24 cases, RTL and cell netlist)
   * - H5
     - Controller through the stock flow at a 1.0 ns period, ss_n40C_1v60: a dfrbp_1 takes
       1.13 ns from clock to Q, more than the period.
     - blocks ctl_setup_slow
     - None at this period; the loop's real controller clock interval (1.729 ns at least) is held
       by the project's rows ctl_interval and ctl_pulse_*. Three attempts in doc/attempts.md;
       pending with -1.951 ns.
     - ``ctl_flow``
   * - H6
     - The standard-threshold latch fault aimed at decision_time in the whole circuit, which fails
       at ss_cold without the fault, so it could catch nothing.
     - blocks the circuit fault
     - Fault moved to signoff/comparator.toml, whose decision_time on the comparator alone passes
       clean (1.153 ns at ss_cold).
     - ``signoff run signoff/comparator.toml`` faults

Review of the drawn circuit and of the period guard
---------------------------------------------------

A sixth round (K1 to K11) read the drawn circuit's figures, and a seventh (L1 to L5) the plan of a
period guard that replaces the floor. The figures below are from ``signoff sim`` runs on the
extracted comparator and timer of commit 89c25fb, with the controller as its routed layout, unless
the last column names the ``make test`` run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - ss_cold, 2 mA: the floor started as CLK fell, so the period was the decision plus the
       floor, 2.83 ns against 2.5.
     - blocks loop_period
     - The floor is replaced by a period guard that starts at CLK's rise: two RC ramps in turn
       (high-resistance poly on an NMOS gate, low-threshold taps), a latch that the second tap
       sets and CLK's rise clears, and CLK rises at the later of the latch and the comparator's
       reset. 2.369 ns at ss_cold and 2 mA (CI run of commit 2fe29ae, extracted).
     - ``steady`` loop_period at every corner; ``timer`` guard_ns and the row
       guard_register_path at every corner; ``make crossings``
   * - K2
     - tt, 1 mA: a guard that tracks the logic runs tt fast and draws too much; an RC guard shrinks
       at low R and C below the controller's register path.
     - blocks input_current or the controller's timing
     - The guard is mostly RC ramps, so it spreads 1.30 times from tt to ss_cold on the drawn timer
       (1.838 to 2.396 ns, CI run of commit 2fe29ae), where the logic spreads about twice. At low R
       and C it is 2.09 ns (``make crossings``) against the routed 1.78 ns register path. input_current is still missed
       (479.0 uA in the CI run of commit 2fe29ae, the timer 247.0 uA of it): with the controller as its
       routed layout, the loop spends about 1.44 pJ a cycle at tt, and no guard that holds 2.5 ns at
       ss_cold runs tt slowly enough. Pending with three attempts.
     - ``quiescent`` at tt; row guard_register_path at every corner; ``make crossings``
   * - K3
     - ss_cold: with the controller's clock tied to the decision, two clocks could come as close
       as the period less the spread of decision times.
     - blocks regulation at large overdrive
     - CLK_CTL rises with CLK's rise when armed and falls at the first ramp's tap, the guard's
       mid point; a latch set by the timeout and cleared at the next CLK rise disarms it for the
       period after a timeout. No edge is set by a decision.
     - rows ctl_interval, ctl_pulse_low, ctl_pulse_high, ctl_up_setup and ctl_up_hold for steady,
       step and startup at every corner
   * - K6
     - ss_n40C_1v60 at the flow's 1.0 ns: no register of the kit's cells meets it.
     - ctl_setup_slow out of reach
     - out_of_reach in the locked limits, copied unchanged; the row stays printed unmet and
       pending (now -1.154 ns with one gater level).
     - ``ctl_flow``
   * - K10
     - ``make`` on a clean clone built only the controller.
     - blocks the main job's one command
     - The Makefile names ``all`` as its default goal before the included makefiles.
     - ``make`` on a clean clone
   * - K11
     - ``make main`` judged the controller's clocking rows at tt against ss_n40C_1v60 bounds.
     - blocks the main job's one command
     - Every clocking figure is a margin against the routed controller's OpenSTA figures at the
       kit Liberty corner nearest to the bench's own (benches/measure.py, build/controller/
       sta_*.txt), and every row holds it at 0 or more at every corner.
     - ``make`` on a clean clone; tests/test_measure.py (corner to library, both orders, missing
       and garbled bounds)
   * - L1
     - ss_cold: the self-timed path is 2.1 to 2.2 ns, and with 1.9 ns of clock to THERM the unit
       moves about 2.4 ns after CLK's rise, past a 2.2 ns period.
     - blocks ripple at ss_cold and its low-R/C crossing
     - Controller with one gater level and Q_N's fan-out split: clock to THERM 1.66 ns routed.
       ``steady`` prints CLK's rise to the moved unit's gate, 2.00 ns at ss_cold against a
       2.37 ns shortest period. The ripple at ss_cold was still 20.4 mV with six proportional
       units; five give 10.5 mV (doc/attempts.md).
     - row integral_latency at every corner; ``make crossings``
   * - L2
     - The RC floor spread 1.44 times from tt to ss_cold, so no guard met both ends.
     - blocks loop_period or input_current
     - See K2. The guard alone is printed by the timer bench at every corner and crossing.
     - ``timer`` guard_ns; ``make crossings``
   * - L3
     - After a timeout, CLK would rise as soon as the forced fall ended.
     - blocks rearm_after_timeout
     - The timeout holds the guard's ramps precharged and its latch clear, so the guard restarts
       when the forced fall ends: 2.17 / 3.17 / 1.78 ns of CLK low after a timeout at tt /
       ss_cold / ff_hot (CI run of commit 2fe29ae).
     - row rearm_after_timeout; ``make timeout-sweep`` at three corners
   * - L4
     - The ctl_interval bound and the cosimulation's delays came from the synthesised netlist.
     - risks regulation, ripple and undershoot at ss_cold
     - ``make controller`` runs the flow and times the routed netlist with its SPEF and the 5 %
       derate at five Liberty corners; the cosimulation's delays, the cell-transistor netlist
       (with the routed wiring) and every clocking bound come from it. Register path 1.783 ns,
       clock to THERM 1.662 ns at ss_n40C_1v60.
     - ``ctl_flow`` register_path_ns and clock_to_therm_ns; the clocking rows
   * - L5
     - The clocking rows read only the steady bench, where the decision sets the interval.
     - risks regulation and undershoot at the slow corners
     - step and startup print the clocking figures too, each held by its own rows; the guard
       alone has rows of its own.
     - rows ctl_*_step, ctl_*_startup, guard_register_path, guard_pulse_high, guard_pulse_low
   * - M1
     - Power-up, found by the model bench: the timeout mask could clear itself as EN rose, and the
       controller clock's latch kept either state while EN was low, so CLK_CTL rose at the first
       CLK rise after EN and rested high while EN was low at ss_cold and ff_hot.
     - product fault (a controller clock with no decision)
     - The mask's hold gate no longer takes the enable, and TO_N clears the controller clock's
       latch while EN is low.
     - the model bench's timing run; ``timer`` at every corner
   * - M2
     - Drawn timer: every guard stage is 1.4 to 1.9 times slower than on the schematic, and a latch
       that held until the first ramp was precharged put 2.0 ns of logic into the guard at
       ss_cold, so no resistor length gave both 2.5 ns at ss_cold and a slow tt.
     - blocks loop_period with input_current
     - The latch is cleared by CLK's rise again; the first ramp is precharged from the latch's
       inner node, two gates earlier; the resistors were retuned on the extracted timer.
     - ``timer`` and ``steady`` on the extracted timer
   * - M3
     - Load step of 1 to 4 mA at ff_hot, model bench: the loop rings at about 45 ns after each
       step in the transistors (recovery 58.5 ns at ff_hot, 59.4 ns at tt against the 60 ns of
       recovery_stretch, CI run of commit 4a2a001) and a little longer in the model, whose VOUT
       was still 32 mV from its final value when the second step was released, so the model bench
       stopped and measured neither model row.
     - margin (recovery_stretch met by 0.6 ns); blocked model_unit_current
     - None yet in the circuit: the integral path slews one unit a period and the proportional
       path switches by the sign of the error, which damps the small limit cycle but hardly the
       large-signal swing. The model bench compares the undershoots alone and no longer needs the
       model to settle.
     - ``step`` (recovery_stretch) at every corner; ``model`` at every corner; the undershoot-only
       cases of tests/test_measure.py; ``make model-sim PARAMS=rtl/model_params/ff_hot.params``
   * - N1
     - ss, 1.62 V, 125 C, high R and C: guard 2.60 ns against 2.5.
     - blocks loop_period
     - NMOS gate capacitors; taps led by their PMOS, whose threshold rises hot.
     - row loop_period_hot in ``make test``; the guard alone at ss, 1.62 V and 125 C (2.412 ns) was
       run once with ``signoff sim`` on commit 2fe29ae and is in no ``make test`` run, whose
       ``timer`` bench meets 125 C only at ff_hot
   * - N2
     - ss_cold_low_rc, 2 mA, VIN through 0.1 Ohm, VOUT from 1.4 V, 600 ns: a limit cycle near the
       comparator's trip point stretches periods; ripple 32.4 mV.
     - blocks ripple at that crossing
     - None yet; listed in signoff/pending.
     - ``make crossings`` (steady_low_rin, steady_10ps)
   * - N3
     - Comparator layout, latch rows: nsdm and psdm enclosed the right-hand islands by 0.115 um,
       under the kit's 0.125 um (n/psd.5a), at four places; signoff's drc passed it.
     - breaks a kit design rule
     - Implants and threshold layer drawn from the islands' own far edge.
     - ``make layout-check`` (in ``make test``); its test plants the shortfall
