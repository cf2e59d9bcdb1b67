// Loop controller around the LDO model

`timescale 1ns / 1ps

module ldo_model_tb;

  logic        en = 1'b0;
  real         iload = 1e-3;
  real         vin;
  real         vref;
  real         vout;
  logic        up;
  logic        clk_ctl;
  logic        rst_n;
  logic [31:0] therm;
  `include "check.svh"

  ldo_model model (.en, .iload, .vin, .vref, .vout, .up, .clk_ctl, .rst_n, .therm);

  // Figures of tests/cases/model_tt.params, worked by hand from the
  // double-tail equations
  localparam real LinearNs = 0.30213;
  localparam real DecideMillivoltNs = 0.44806;
  localparam real DecideTenMicrovoltNs = 0.55859;
  localparam real DecideLargeNs = 0.37213;

  localparam real EnableNs = 2.0;
  localparam real StepStartNs = 400.0;
  localparam real StepGapNs = 131.7;
  localparam real StepHighNs = 70.0;
  localparam real TimeoutStartNs = 800.0;
  localparam real TimeoutEndNs = 830.0;
  localparam real SinkStartNs = 950.0;
  localparam real SinkEndNs = 1150.0;
  localparam real HeavyStartNs = 1400.0;
  localparam real HeavyEndNs = 1600.0;
  localparam real DisableNs = 1950.0;
  localparam real ReenableNs = 2050.0;
  localparam real StopNs = 2450.0;

  function automatic int code_of(input logic [31:0] value);
    return $countones(value);
  endfunction

  function automatic bit is_thermometer(input logic [31:0] value);
    return !$isunknown(value) && (value & (value + 32'd1)) == 32'd0;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Pick a message (Icarus drops strings chosen by ?:)
  function automatic string either(input bit first, input string when_true, input string when_false);
    if (first) return when_true;
    return when_false;
  endfunction

  // Watch every code change
  // A change must be one unit in UP's direction at a controller clock,
  // with at most one change between completions; reset alone may clear
  // the code.
  int          code_now = 0;
  int          decisions_at_change = -1;
  int          code_misses = 0;
  int          code_changes = 0;
  string       code_miss = "";
  real         clk_ctl_rise_ns = -1.0;

  always @(posedge clk_ctl) clk_ctl_rise_ns = $realtime;

  always @(therm) begin
    int code_new;
    string problem;
    problem = "";
    code_new = code_of(therm);
    if (rst_n === 1'b1) begin
      if (!is_thermometer(therm))
        problem = $sformatf("therm %b is not a thermometer code", therm);
      else if (code_new - code_now != (up === 1'b1 ? 1 : -1))
        problem = $sformatf("code %0d to %0d with UP %b", code_now, code_new, up);
      else if (clk_ctl_rise_ns != $realtime)
        problem = $sformatf("code moved to %0d without a controller clock", code_new);
      else if (model.analog.decisions == decisions_at_change)
        problem = $sformatf("second code change (to %0d) after one completion", code_new);
      code_changes++;
    end
    if (problem != "") begin
      if (code_misses == 0) code_miss = $sformatf("%.3f ns: %s", $realtime, problem);
      code_misses++;
    end
    decisions_at_change = model.analog.decisions;
    code_now = code_new;
  end

  // Time every loop cycle against the timer's delays
  // A decided cycle lasts the later of the guard and the comparator's
  // reset, and a timed-out one the timeout and the restart. The cycle
  // after a timeout must neither clock the controller nor move the code.
  real         rise_ns = -1.0;
  real         fall_ns = -1.0;
  real         cycle_decide_ns;
  int          cycle_timeouts;
  int          cycle_clk_ctl_edges;
  logic [31:0] cycle_therm;
  logic        cycle_up;
  bit          cycle_follows_timeout = 1'b0;
  int          period_misses = 0;
  int          periods = 0;
  int          guard_periods = 0;
  int          reset_periods = 0;
  string       period_miss = "";
  int          timeout_cycles = 0;
  int          after_timeout_cycles = 0;
  int          timeout_misses = 0;
  string       timeout_miss = "";
  int          rises_while_disabled = 0;

  real         disabled_ns = -1.0;

  function automatic real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  always @(clk_ctl) cycle_clk_ctl_edges++;
  always @(negedge model.analog.clk) fall_ns = $realtime;
  always @(negedge en) disabled_ns = $realtime;

  always @(posedge model.analog.clk) begin
    real expected_ns;
    real comparator_ns;
    real low_ns;
    bit  timed_out;
    if (en !== 1'b1) rises_while_disabled++;

    // Check the cycle that ends here, unless EN cut it short
    timed_out = 1'b0;
    if (rise_ns >= 0.0 && fall_ns > rise_ns && disabled_ns < rise_ns) begin
      timed_out = model.analog.timeouts != cycle_timeouts;
      low_ns = $realtime - fall_ns;
      if (timed_out) begin
        expected_ns = model.analog.t_timeout_ns + model.analog.t_restart_ns;
        timeout_cycles++;
        if (up !== cycle_up || low_ns < model.analog.t_guard_ns) begin
          if (timeout_misses == 0)
            timeout_miss = $sformatf("timed-out cycle from %.3f ns: UP %b to %b, CLK low %.3f ns",
                                     rise_ns, cycle_up, up, low_ns);
          timeout_misses++;
        end
      end else begin
        comparator_ns = cycle_decide_ns + model.analog.t_rearm_ns + model.analog.t_reset_ns;
        expected_ns = later(model.analog.t_guard_ns, comparator_ns) + model.analog.t_rise_ns;
        if (comparator_ns > model.analog.t_guard_ns + 0.005) reset_periods++;
        else if (comparator_ns < model.analog.t_guard_ns - 0.005) guard_periods++;
      end
      if (cycle_follows_timeout) begin
        after_timeout_cycles++;
        if (cycle_clk_ctl_edges != 0 || therm !== cycle_therm) begin
          if (timeout_misses == 0)
            timeout_miss = $sformatf("cycle from %.3f ns after a timeout: %0d controller clock edges, code %0d to %0d",
                                     rise_ns, cycle_clk_ctl_edges, code_of(cycle_therm), code_of(therm));
          timeout_misses++;
        end
      end
      periods++;
      if (magnitude($realtime - rise_ns - expected_ns) > 0.005) begin
        if (period_misses == 0)
          period_miss = $sformatf("cycle from %.3f ns lasts %.4f ns, the delays give %.4f ns",
                                  rise_ns, $realtime - rise_ns, expected_ns);
        period_misses++;
      end
    end
    cycle_follows_timeout = timed_out;

    // Start the next cycle, once the model has taken its decision time
    rise_ns = $realtime;
    #0.001;
    cycle_decide_ns = model.analog.t_decide_ns;
    cycle_timeouts = model.analog.timeouts;
    cycle_clk_ctl_edges = 0;
    cycle_therm = therm;
    cycle_up = up;
  end

  // Hold UP from the CLK rise that launches each controller clock
  real up_change_ns = -1.0;
  int  up_misses = 0;
  int  ctl_clocks = 0;

  always @(up) up_change_ns = $realtime;

  always @(posedge clk_ctl) begin
    ctl_clocks++;
    if (!(up_change_ns < rise_ns && $realtime - rise_ns < model.analog.t_mid_ns)) up_misses++;
  end

  // Time the first CLK and controller clock after each enable
  // The first rise comes a whole guard after EN, and the first controller
  // clock with the second rise, after the first decision.
  real enabled_ns = -1.0;
  real second_rise_ns = -1.0;
  int  rises_since_enable = 0;
  int  clocks_since_enable = 0;
  int  enables = 0;
  int  enable_misses = 0;

  always @(posedge en) begin
    enabled_ns = $realtime;
    rises_since_enable = 0;
    clocks_since_enable = 0;
    enables++;
  end

  always @(posedge model.analog.clk) begin
    rises_since_enable++;
    if (rises_since_enable == 1
        && magnitude($realtime - enabled_ns - model.analog.t_guard_ns - model.analog.t_rise_ns) > 0.005)
      enable_misses++;
    if (rises_since_enable == 2) second_rise_ns = $realtime;
  end

  always @(posedge clk_ctl) begin
    clocks_since_enable++;
    if (clocks_since_enable == 1
        && (rises_since_enable != 2 || magnitude($realtime - second_rise_ns - model.analog.t_ctl_ns) > 0.005))
      enable_misses++;
  end

  // Count controller clocks at each end of the code
  int clocks_at_zero = 0;
  int clocks_at_full = 0;
  int saturation_misses = 0;

  always @(posedge clk_ctl) begin
    if (code_of(therm) == 0 && up === 1'b0) clocks_at_zero++;
    if (code_of(therm) == 32 && up === 1'b1) clocks_at_full++;
    #0.01;
    if ((code_now == 0 && up === 1'b0 && therm !== 32'd0) || (code_now == 32 && up === 1'b1 && therm !== '1))
      saturation_misses++;
  end

  // Track VOUT against VREF over a window
  task automatic regulation(input string name, input real start_ns, input real end_ns, input real band);
    real worst;
    worst = 0.0;
    while ($realtime < end_ns) begin
      if ($realtime >= start_ns && magnitude(vout - vref) > worst) worst = magnitude(vout - vref);
      #0.02;
    end
    check($sformatf("%s: VOUT within %.0f mV of VREF from %.0f to %.0f ns", name, band * 1e3, start_ns, end_ns),
          worst <= band, $sformatf("%.1f mV off", worst * 1e3));
  endtask

  // Time VOUT's last entry into a band after enable
  task automatic settling(input string name, input real enable_ns, input real end_ns, input real band,
                          input real limit_ns);
    real entered_ns;
    entered_ns = -1.0;
    while ($realtime < end_ns) begin
      if (magnitude(vout - vref) > band) entered_ns = -1.0;
      else if (entered_ns < 0.0) entered_ns = $realtime;
      #0.02;
    end
    check($sformatf("%s: VOUT within %.0f mV of VREF within %.0f ns of enable", name, band * 1e3, limit_ns),
          entered_ns >= 0.0 && entered_ns - enable_ns <= limit_ns,
          either(entered_ns < 0.0, "never settled", $sformatf("settled %.1f ns after enable", entered_ns - enable_ns)));
    $display("%s: settled %.1f ns after enable", name, entered_ns - enable_ns);
  endtask

  // Check the state that EN low holds
  task automatic reset_state(input string name);
    check({name, ": CLK, UP, CLK_CTL and RST_N low, code 0"},
          model.analog.clk === 1'b0 && up === 1'b0 && clk_ctl === 1'b0 && rst_n === 1'b0 && therm === 32'd0,
          $sformatf("CLK %b UP %b CLK_CTL %b RST_N %b therm %b", model.analog.clk, up, clk_ctl, rst_n, therm));
  endtask

  initial begin
    int climb_clocks;
    bit climbs;
    real lowest;
    real highest;
    real step_ns;
    real worst_undershoot;
    int timeouts_before;

    // Start VOUT from zero
    wait (model.analog.loaded);
    model.analog.vout = 0.0;
    $display("ldo_model_tb: parameters loaded, start-up from VOUT = 0");

    // Check the equations against the hand figures
    check("linear phase of the typical parameters", magnitude(model.analog.t_lin * 1e9 - LinearNs) < 0.0005,
          $sformatf("%.5f ns, expected %.5f ns", model.analog.t_lin * 1e9, LinearNs));
    check("decision at 1 mV", magnitude(model.analog.decision_ns(1e-3) - DecideMillivoltNs) < 0.0005,
          $sformatf("%.5f ns, expected %.5f ns", model.analog.decision_ns(1e-3), DecideMillivoltNs));
    check("decision at -1 mV equals +1 mV", model.analog.decision_ns(-1e-3) == model.analog.decision_ns(1e-3),
          $sformatf("%.5f ns", model.analog.decision_ns(-1e-3)));
    check("decision at 10 uV", magnitude(model.analog.decision_ns(1e-5) - DecideTenMicrovoltNs) < 0.0005,
          $sformatf("%.5f ns, expected %.5f ns", model.analog.decision_ns(1e-5), DecideTenMicrovoltNs));
    check("decision at 100 mV has no regeneration time", magnitude(model.analog.decision_ns(0.1) - DecideLargeNs) < 0.0005,
          $sformatf("%.5f ns, expected %.5f ns", model.analog.decision_ns(0.1), DecideLargeNs));
    check("no decision at zero overdrive", model.analog.decision_ns(0.0) > model.analog.t_timeout_ns,
          $sformatf("%.5f ns", model.analog.decision_ns(0.0)));

    // Hold the reset before enable
    #1.5;
    reset_state("before enable");

    // Climb from enable
    wait (en === 1'b1);
    climbs = 1'b1;
    for (climb_clocks = 1; climb_clocks <= 10; climb_clocks++) begin
      @(posedge clk_ctl);
      #0.01;
      if (up !== 1'b1 || code_of(therm) != climb_clocks) climbs = 1'b0;
    end
    check("start-up: UP high and one unit more at each of the first ten controller clocks", climbs,
          $sformatf("code %0d, UP %b at clock %0d", code_of(therm), up, climb_clocks));

    // Settle after start-up
    settling("start-up", EnableNs, 300.0, 0.040, 1000.0);
    regulation("1 mA", 300.0, StepStartNs, 0.020);

    // Step the load three times
    worst_undershoot = 0.0;
    for (int k = 0; k < 3; k++) begin
      step_ns = StepStartNs + k * StepGapNs;
      lowest = vout;
      while ($realtime < step_ns + 60.0) begin
        if (vout < lowest) lowest = vout;
        #0.02;
      end
      if (vref - lowest > worst_undershoot) worst_undershoot = vref - lowest;
      check($sformatf("step %0d: undershoot at most 220 mV", k + 1), vref - lowest <= 0.220,
            $sformatf("%.1f mV", (vref - lowest) * 1e3));
      regulation($sformatf("step %0d at 4 mA", k + 1), step_ns + 60.0, step_ns + StepHighNs, 0.020);
      // After a release the code runs down to 0 and the 1 mA load alone
      // pulls VOUT back at 3.3 mV/ns, so the band before the next step is
      // the start-up one.
      highest = vout;
      while ($realtime < step_ns + StepHighNs + 55.0) begin
        if (vout > highest) highest = vout;
        #0.02;
      end
      check($sformatf("step %0d released: overshoot at most 220 mV", k + 1), highest - vref <= 0.220,
            $sformatf("%.1f mV", (highest - vref) * 1e3));
      regulation($sformatf("step %0d released", k + 1), step_ns + StepHighNs + 55.0,
                 k < 2 ? step_ns + StepGapNs : TimeoutStartNs, 0.040);
    end
    $display("load steps: worst undershoot %.1f mV", worst_undershoot * 1e3);

    // Hold VOUT at VREF so that every decision times out
    #(TimeoutStartNs - $realtime);
    timeouts_before = model.analog.timeouts;
    force model.analog.vout = vref;
    #(TimeoutEndNs - TimeoutStartNs);
    release model.analog.vout;
    check("timeout: VOUT at VREF times out the comparator", model.analog.timeouts - timeouts_before >= 5,
          $sformatf("%0d timeouts", model.analog.timeouts - timeouts_before));
    regulation("after the timeouts", 900.0, SinkStartNs, 0.020);

    // Push current into VOUT until the code rests on 0
    iload = -1e-3;
    #(SinkEndNs - SinkStartNs);
    check("light load: VOUT above VREF", vout > vref + 0.1, $sformatf("VOUT %.3f V", vout));
    check("light load: code saturates at 0", therm === 32'd0 && clocks_at_zero >= 20,
          $sformatf("therm %b after %0d controller clocks at 0", therm, clocks_at_zero));
    iload = 1e-3;
    regulation("1 mA after the light load", HeavyStartNs - 50.0, HeavyStartNs, 0.020);

    // Draw more than the array can carry until the code rests on 32
    iload = 12e-3;
    #(HeavyEndNs - HeavyStartNs);
    check("heavy load: VOUT below VREF", vout < vref - 0.1, $sformatf("VOUT %.3f V", vout));
    check("heavy load: code saturates at 32", therm === '1 && clocks_at_full >= 20,
          $sformatf("therm %b after %0d controller clocks at 32", therm, clocks_at_full));
    iload = 1e-3;
    regulation("1 mA after the heavy load", DisableNs - 50.0, DisableNs, 0.020);

    // Disable and enable again
    en = 1'b0;
    #1.0;
    reset_state("EN low");
    #(ReenableNs - DisableNs - 1.0);
    reset_state("EN held low");
    check("EN low: no CLK rise", rises_while_disabled == 0, $sformatf("%0d rises", rises_while_disabled));
    en = 1'b1;
    settling("restart", ReenableNs, StopNs - 50.0, 0.040, 1000.0);
    regulation("1 mA after the restart", StopNs - 50.0, StopNs, 0.020);

    // Sum up the watchers
    check("every code change is one unit in UP's direction at a controller clock, one a completion",
          code_misses == 0 && code_changes > 100,
          either(code_misses == 0, $sformatf("%0d changes", code_changes),
                 $sformatf("%0d misses, first %s", code_misses, code_miss)));
    check("saturated code never moves past 0 or 32", saturation_misses == 0,
          $sformatf("%0d controller clocks", saturation_misses));
    check("timeouts: UP held, CLK low a whole guard, no controller clock edge or code change in the next cycle",
          timeout_misses == 0 && timeout_cycles >= 5 && after_timeout_cycles >= 5,
          either(timeout_misses == 0, $sformatf("%0d timed-out cycles, %0d after them", timeout_cycles, after_timeout_cycles),
                 $sformatf("%0d misses, first %s", timeout_misses, timeout_miss)));
    check("every cycle lasts its decision time and the timer's delays", period_misses == 0 && periods > 1000,
          either(period_misses == 0, $sformatf("%0d cycles", periods),
                 $sformatf("%0d misses, first %s", period_misses, period_miss)));
    check("both the guard and the comparator's reset set cycles", guard_periods >= 100 && reset_periods >= 100,
          $sformatf("%0d cycles set by the guard, %0d by the reset", guard_periods, reset_periods));
    check("enable: first CLK rise a guard after EN, first controller clock with the second rise",
          enable_misses == 0 && enables == 2, $sformatf("%0d misses in %0d enables", enable_misses, enables));
    check("UP stable from the CLK rise before each controller clock, which comes before the mid tap",
          up_misses == 0 && ctl_clocks > 100, $sformatf("%0d misses in %0d controller clocks", up_misses, ctl_clocks));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

  // Drive the enable and the load
  initial #(EnableNs) en = 1'b1;

  initial begin
    real t;
    wait (model.analog.loaded);
    while ($realtime < TimeoutStartNs) begin
      t = $realtime;
      iload = 1e-3;
      for (int k = 0; k < 3; k++) begin
        if (t >= StepStartNs + k * StepGapNs && t < StepStartNs + k * StepGapNs + 1.0)
          iload = 1e-3 + 3e-3 * (t - StepStartNs - k * StepGapNs);
        else if (t >= StepStartNs + k * StepGapNs + 1.0 && t < StepStartNs + k * StepGapNs + StepHighNs)
          iload = 4e-3;
        else if (t >= StepStartNs + k * StepGapNs + StepHighNs && t < StepStartNs + k * StepGapNs + StepHighNs + 1.0)
          iload = 4e-3 - 3e-3 * (t - StepStartNs - k * StepGapNs - StepHighNs);
      end
      #0.005;
    end
  end

  // Stop a run that hangs
  initial begin
    #(StopNs + 100.0);
    $display("ldo_model_tb: run did not finish by %.0f ns", StopNs + 100.0);
    $display("failures = %0d", failed + 1);
    $fatal(1);
  end

endmodule
