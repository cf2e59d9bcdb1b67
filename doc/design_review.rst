Design review
=============

The plan was reviewed before design by reading and hand arithmetic. Each finding below gives its
failing case, its severity, the fix taken in the circuit or logic, and the test or run that covers
it. A second round of findings (S1 to S4) came later from a reading of the plan against the
specification. Figures quoted here are schematic figures from the runs named in the last column;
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
