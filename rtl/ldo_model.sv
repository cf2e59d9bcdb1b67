// LDO real-number model

`timescale 1ns / 1ps

module ldo_analog_model (
  input  real         vin,
  output real         vout,
  input  real         vref,
  input  logic        en,
  output logic        up,
  output logic        clk_ctl,
  output logic        rst_n,
  input  logic [31:0] therm,
  input  real         iload
);

  localparam int Count = 30;
  localparam real StepNs = 0.005;
  localparam real Never = 1.0e9;

  // Parameter names, in the units that they carry
  function automatic string name_of(input int k);
    case (k)
      0:  return "vdd_v";
      1:  return "vref_v";
      2:  return "c_d_ff";
      3:  return "i_m23_ua";
      4:  return "gm_m23_us";
      5:  return "gm_m67_us";
      6:  return "i_m1011_ua";
      7:  return "c_load_ff";
      8:  return "v_thn_v";
      9:  return "gm_latch_us";
      10: return "v_logic_v";
      11: return "t_done_ns";
      12: return "t_up_ns";
      13: return "t_rearm_ns";
      14: return "t_reset_ns";
      15: return "t_guard_ns";
      16: return "t_rise_ns";
      17: return "t_ctl_ns";
      18: return "t_mid_ns";
      19: return "t_therm_ns";
      20: return "t_timeout_ns";
      21: return "t_restart_ns";
      22: return "i_unit_ua";
      23: return "di_dvout_ua_per_v";
      24: return "di_dvgon_ua_per_v";
      25: return "vgon_kick_mv";
      26: return "tau_vgon_ns";
      27: return "kp";
      28: return "units";
      29: return "c_out_pf";
      default: return "";
    endcase
  endfunction

  real value[Count];
  bit  seen[Count];

  // Comparator, SI units
  real vdd;
  real vref_nominal;
  real c_d;
  real i_m23;
  real gm_m23;
  real gm_m67;
  real i_m1011;
  real c_load;
  real v_thn;
  real gm_latch;
  real v_logic;

  // Timer, ns
  real t_done_ns;
  real t_up_ns;
  real t_rearm_ns;
  real t_reset_ns;
  real t_guard_ns;
  real t_rise_ns;
  real t_ctl_ns;
  real t_mid_ns;
  real t_therm_ns;
  real t_timeout_ns;
  real t_restart_ns;

  // Pass array and output, SI units
  real i_unit;
  real di_dvout;
  real di_dvgon;
  real vgon_kick;
  real tau_vgon;
  int  kp;
  int  units;
  real c_out;

  // Linear phase, fixed by the parameters
  real b;
  real t_di;
  real t_lin;
  real t_amplify;

  bit   loaded = 1'b0;

  // Strip blanks from both ends
  function automatic string trimmed(input string text);
    int first;
    int last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\r" || text[first] == "\n"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\r" || text[last] == "\n"))
      last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string text, input byte character);
    for (int k = 0; k < text.len(); k++)
      if (text[k] == character) return k;
    return -1;
  endfunction

  function automatic real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Read the parameter file
  // Every name must appear exactly once and every line must parse, so a
  // block run that dropped a figure stops the model instead of leaving a
  // zero in an equation.
  task automatic load(input string path);
    int    file;
    int    line_number;
    int    position;
    int    matched;
    int    index;
    string line;
    string name;
    string text;
    string rest;
    real   number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ldo_model: cannot open parameter file %s", path);
    for (int k = 0; k < Count; k++) seen[k] = 1'b0;

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      position = find(line, "#");
      if (position == 0) line = "";
      else if (position > 0) line = line.substr(0, position - 1);
      line = trimmed(line);
      if (line.len() == 0) continue;

      position = find(line, "=");
      if (position <= 0 || position == line.len() - 1)
        $fatal(1, "ldo_model: %s line %0d is not 'name = value': %s", path, line_number, line);
      name = trimmed(line.substr(0, position - 1));
      text = trimmed(line.substr(position + 1, line.len() - 1));
      matched = $sscanf(text, "%f%s", number, rest);
      if (matched != 1)
        $fatal(1, "ldo_model: %s line %0d: '%s' is not a number", path, line_number, text);

      index = -1;
      for (int k = 0; k < Count; k++)
        if (name_of(k) == name) index = k;
      if (index < 0) $fatal(1, "ldo_model: %s line %0d: unknown parameter '%s'", path, line_number, name);
      if (seen[index]) $fatal(1, "ldo_model: %s line %0d: '%s' given twice", path, line_number, name);
      value[index] = number;
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < Count; k++)
      if (!seen[k]) $fatal(1, "ldo_model: %s has no parameter '%s'", path, name_of(k));
    // Only the two current slopes may take either sign; the kick and Kp may be zero
    for (int k = 0; k < Count; k++) begin
      name = name_of(k);
      if (name == "di_dvout_ua_per_v" || name == "di_dvgon_ua_per_v") continue;
      if ((name == "vgon_kick_mv" || name == "kp") && value[k] == 0.0) continue;
      if (!(value[k] > 0.0))
        $fatal(1, "ldo_model: %s: '%s' must be positive, not %g", path, name, value[k]);
    end
    if (value[27] != $floor(value[27]) || value[28] != $floor(value[28]) || value[28] > 32.0)
      $fatal(1, "ldo_model: %s: kp and units must be whole counts, units at most 32", path);
    // The controller clock's edges, the guard and the timeout come in this order after CLK's rise
    if (!(value[17] < value[18] && value[18] < value[15] && value[18] < value[20]))
      $fatal(1, "ldo_model: %s: t_ctl_ns, t_mid_ns and t_guard_ns must rise in that order, t_mid_ns below t_timeout_ns",
             path);
  endtask

  // Scale the parameters to SI units
  task automatic scale();
    vdd          = value[0];
    vref_nominal = value[1];
    c_d          = value[2] * 1e-15;  // eq. 1, from the block run
    i_m23        = value[3] * 1e-6;
    gm_m23       = value[4] * 1e-6;
    gm_m67       = value[5] * 1e-6;
    i_m1011      = value[6] * 1e-6;
    c_load       = value[7] * 1e-15;
    v_thn        = value[8];
    gm_latch     = value[9] * 1e-6;
    v_logic      = value[10];
    t_done_ns    = value[11];
    t_up_ns      = value[12];
    t_rearm_ns   = value[13];
    t_reset_ns   = value[14];
    t_guard_ns   = value[15];
    t_rise_ns    = value[16];
    t_ctl_ns     = value[17];
    t_mid_ns     = value[18];
    t_therm_ns   = value[19];
    t_timeout_ns = value[20];
    t_restart_ns = value[21];
    i_unit       = value[22] * 1e-6;
    di_dvout     = value[23] * 1e-6;
    di_dvgon     = value[24] * 1e-6;
    vgon_kick    = value[25] * 1e-3;
    tau_vgon     = value[26] * 1e-9;
    kp           = int'(value[27]);
    units        = int'(value[28]);
    c_out        = value[29] * 1e-12;
  endtask

  // Solve the linear phase
  // The output node charges from the latch tail and discharges through the
  // Di-driven pull-down, whose current is gm_m67 V_Di:
  //   C_load dVo/dt = I_M1011 - gm_m67 (VDD - I_M23 t / C_D)
  //   C_load Vo(t)  = -b t + gm_m67 I_M23 t^2 / (2 C_D),  b = gm_m67 VDD - I_M1011
  // and Vo(t_lin) = V_thn gives the positive root below. The printed form
  // of equation 3 adds b / C_load to a current inside its bracket, which
  // does not balance in units; this root does.
  // Where Di reaches ground first (t_di), the pull-downs are off from then
  // on and the latch tail alone charges the outputs the rest of the way.
  // The input difference stops reaching the outputs there, so equation 4
  // takes the shorter of the two times.
  task automatic solve_linear_phase();
    real v_out_di;
    b        = gm_m67 * vdd - i_m1011;
    t_di     = vdd * c_d / i_m23;                                                                          // eq. 2 at V_Di = 0
    t_lin    = c_d / (gm_m67 * i_m23) * (b + $sqrt(b * b + 2.0 * gm_m67 * i_m23 * v_thn * c_load / c_d)); // eq. 3
    if (t_lin > t_di) begin
      v_out_di = (-b * t_di + gm_m67 * i_m23 * t_di ** 2 / (2.0 * c_d)) / c_load;
      t_lin    = t_di + (v_thn - v_out_di) * c_load / i_m1011;
    end
    t_amplify = t_lin < t_di ? t_lin : t_di;
  endtask

  // Decision time at an overdrive, clock to completion
  function automatic real decision_ns(input real overdrive);
    real dv_out;
    real t_reg;
    dv_out = gm_m67 * gm_m23 * (overdrive < 0.0 ? -overdrive : overdrive) * t_amplify ** 2 / (c_load * c_d); // eq. 4
    if (!(dv_out > 0.0)) return Never;
    t_reg = c_load / gm_latch * $ln(v_logic / dv_out);                                                  // eq. 5
    if (t_reg < 0.0) t_reg = 0.0;
    return (t_lin + t_reg) * 1e9 + t_done_ns;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "ldo_model: no +params=FILE given");
    load(path);
    scale();
    solve_linear_phase();
    vout = vref_nominal;
    loaded = 1'b1;
  end

  // Loop state
  logic        clk = 1'b0;
  logic        decision = 1'b0;
  logic [31:0] therm_at_units = '0;
  int          code_at_units = 0;
  int          decisions = 0;
  int          timeouts = 0;
  logic        armed = 1'b0;
  real         overdrive;
  real         t_decide_ns;
  real         t_period_ns;
  real         vgon_excess = 0.0;
  event        decided;

  initial rst_n = 1'bx;

  // Run the comparator and timer
  // EN low holds CLK low, UP clear, the controller reset and the guard
  // precharged, and restarts this block when it rises. RST_N first falls
  // one step after time 0, so that the controller's reset flops see the
  // edge that a power-up gives them.
  always begin : timer
    clk = 1'b0;
    clk_ctl = 1'b0;
    up = 1'b0;
    armed = 1'b0;
    if ($realtime == 0.0) #(StepNs);
    rst_n = 1'b0;
    wait (loaded && en === 1'b1);
    rst_n = 1'b1;
    #(t_guard_ns + t_rise_ns);

    forever begin
      // Sample VOUT as CLK rises
      clk = 1'b1;
      overdrive = vref - vout;
      t_decide_ns = decision_ns(overdrive);

      // Decide, then rise again once the comparator has reset and the guard has run
      if (t_decide_ns < t_timeout_ns) begin
        t_period_ns = later(t_guard_ns, t_decide_ns + t_rearm_ns + t_reset_ns) + t_rise_ns;
        #(t_decide_ns);
        decision = overdrive > 0.0;
        decisions++;
        -> decided;
        #(t_rearm_ns);
        clk = 1'b0;
        #(t_period_ns - t_decide_ns - t_rearm_ns);
      end else begin
        // Time out, disarm the controller clock and hold UP and the code
        t_period_ns = t_timeout_ns + t_restart_ns;
        #(t_timeout_ns);
        clk = 1'b0;
        armed = 1'b0;
        timeouts++;
        #(t_restart_ns);
      end
    end
  end

  // Latch UP and switch the proportional units
  always @(decided) begin
    #(t_up_ns);
    if (en === 1'b1) up = decision;
  end

  // Clock the controller from CLK's rise and the guard's mid tap
  // The mid tap arms the next rise, so only a rise after a decision clocks
  // the controller; a timeout disarms it after the mid tap.
  always @(posedge clk) begin : controller_clock
    logic rising;
    rising = armed;
    #(t_ctl_ns);
    if (rising) clk_ctl = 1'b1;
    #(t_mid_ns - t_ctl_ns);
    clk_ctl = 1'b0;
    armed = 1'b1;
  end

  always @(negedge en) begin
    disable timer;
    disable controller_clock;
  end

  // Carry THERM to the pass units
  always @(therm) therm_at_units <= #(t_therm_ns) therm;

  always @(therm_at_units) begin
    int code;
    code = 0;
    for (int k = 0; k < units; k++) code += therm_at_units[k] === 1'b1;
    if (code > code_at_units) vgon_excess += (code - code_at_units) * vgon_kick;
    code_at_units = code;
  end

  always @(posedge up) vgon_excess += kp * vgon_kick;

  // Integrate the output node
  always begin : output_node
    real step;
    real unit_now;
    real i_array;
    wait (loaded);
    step = StepNs * 1e-9;
    forever begin
      #(StepNs);
      vgon_excess = vgon_excess * $exp(-step / tau_vgon);
      unit_now = i_unit + di_dvout * (vout - vref) + di_dvgon * vgon_excess;
      if (unit_now < 0.0) unit_now = 0.0;
      i_array = (code_at_units + (up === 1'b1 ? kp : 0)) * unit_now;
      vout = vout + (i_array - iload) * step / c_out;
      if (vout < 0.0) vout = 0.0;
      if (vout > vin) vout = vin;
    end
  end

endmodule

module ldo_model (
  input  logic        en,
  input  real         iload,
  output real         vin,
  output real         vref,
  output real         vout,
  output logic        up,
  output logic        clk_ctl,
  output logic        rst_n,
  output logic [31:0] therm
);

  ldo_analog_model analog (.vin, .vout, .vref, .en, .up, .clk_ctl, .rst_n, .therm, .iload);

  ldo_controller controller (.clk(clk_ctl), .rst_n, .up, .therm);

  // Supply the IP from the parameter file's figures
  initial begin
    vin = 0.0;
    vref = 0.0;
    wait (analog.loaded);
    vin = analog.vdd;
    vref = analog.vref_nominal;
  end

endmodule
