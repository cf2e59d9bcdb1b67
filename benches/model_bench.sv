// LDO model bench: load step, steady load and start-up

`timescale 1ns / 1ps

module ldo_model_bench;

  localparam real StepNs = 0.005;
  localparam real RowNs = 0.02;
  localparam real EnableNs = 2.0;

  logic        en = 1'b0;
  real         iload = 1e-3;
  real         vin;
  real         vref;
  real         vout;
  logic        up;
  logic        clk_ctl;
  logic        rst_n;
  logic [31:0] therm;

  ldo_model model (.en, .iload, .vin, .vref, .vout, .up, .clk_ctl, .rst_n, .therm);

  // Run settings
  string mode = "step";
  string table_path = "";
  real   stop_ns = 530.0;
  real   t1_ns = 180.0;
  real   gap_ns = 131.7;
  real   high_ns = 70.0;
  int    steps = 3;
  real   load_a = 1e-3;
  real   window_start_ns;
  real   window_end_ns;
  bit    wide;
  int    table_file;
  int    decision_file;
  string decision_path;

  // Count CLK rises in the steady window
  int  rises = 0;
  real first_rise_ns = 0.0;
  real last_rise_ns = 0.0;

  always @(posedge model.analog.clk)
    if ($realtime >= window_start_ns && $realtime <= window_end_ns) begin
      if (rises == 0) first_rise_ns = $realtime;
      last_rise_ns = $realtime;
      rises++;
    end

  // Load of the step run: 1 ns edges between 1 and 4 mA
  function automatic real step_load(input real t);
    real start;
    for (int k = 0; k < steps; k++) begin
      start = t1_ns + k * gap_ns;
      if (t >= start && t < start + 1.0) return 1e-3 + 3e-3 * (t - start);
      if (t >= start + 1.0 && t < start + high_ns) return 4e-3;
      if (t >= start + high_ns && t < start + high_ns + 1.0) return 4e-3 - 3e-3 * (t - start - high_ns);
    end
    return 1e-3;
  endfunction

  // Write one table row
  task automatic write_row();
    $fwrite(table_file, "%.7e %.6f %.7f %.7e %0d %.3f %.3f", $realtime * 1e-9, vin, vout, iload,
            $countones(therm), up === 1'b1 ? vin : 0.0, model.analog.clk === 1'b1 ? vin : 0.0);
    if (wide) begin
      $fwrite(table_file, " %.6f %.3f", vref, en === 1'b1 ? vin : 0.0);
      for (int k = 0; k < 32; k++) $fwrite(table_file, " %.3f", therm[k] === 1'b1 ? vin : 0.0);
    end
    $fwrite(table_file, "\n");
  endtask

  initial begin
    real stop_s;
    real t1_s;

    // Read the run settings
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("table=%s", table_path));
    if (mode == "steady") begin
      stop_ns = 600.0;
      load_a = 2e-3;
    end else if (mode == "startup") begin
      stop_ns = 600.0;
    end else if (mode != "step") begin
      $fatal(1, "model_bench: unknown +mode=%s (step, steady or startup)", mode);
    end
    if ($value$plusargs("stop=%f", stop_s)) stop_ns = stop_s * 1e9;
    if ($value$plusargs("iload=%f", load_a) && mode == "step")
      $fatal(1, "model_bench: +iload is for the steady and start-up runs");
    if ($value$plusargs("t1=%f", t1_s)) t1_ns = t1_s * 1e9;
    void'($value$plusargs("steps=%d", steps));
    if (!(stop_ns > 0.0) || (mode == "step" && stop_ns < t1_ns + (steps - 1) * gap_ns + high_ns + 10.0))
      $fatal(1, "model_bench: the run stops at %.3f ns, before the last step is released", stop_ns);

    // Pick the steady window
    if (mode == "step") begin
      window_start_ns = t1_ns - 80.0;
      window_end_ns = t1_ns;
    end else begin
      window_start_ns = stop_ns / 2.0;
      window_end_ns = stop_ns;
    end
    wide = mode != "step";

    // Start VOUT at the reference, or at zero for start-up
    wait (model.analog.loaded);
    if (mode == "startup") model.analog.vout = 0.0;
    iload = mode == "step" ? step_load(0.0) : load_a;

    if (table_path != "") begin
      table_file = $fopen(table_path, "w");
      if (table_file == 0) $fatal(1, "model_bench: cannot write %s", table_path);
      $fwrite(table_file, "time vin vout iload code up clk");
      if (wide) begin
        $fwrite(table_file, " vref en");
        for (int k = 0; k < 32; k++) $fwrite(table_file, " therm%0d", k);
      end
      $fwrite(table_file, "\n");
    end

    $display("model_bench: %s run to %.1f ns, parameters loaded", mode, stop_ns);
    $display("t_decide_ns = %.4f", model.analog.decision_ns(1e-3));

    // Write the decision time against overdrive, 0.1 to 100 mV
    if ($value$plusargs("decision=%s", decision_path)) begin
      decision_file = $fopen(decision_path, "w");
      if (decision_file == 0) $fatal(1, "model_bench: cannot write %s", decision_path);
      $fwrite(decision_file, "overdrive decision\n");
      for (int k = 0; k <= 30; k++)
        $fwrite(decision_file, "%.6e %.6e\n", 1e-4 * 10.0 ** (k / 10.0),
                model.analog.decision_ns(1e-4 * 10.0 ** (k / 10.0)) * 1e-9);
      $fclose(decision_file);
    end
  end

  // Release the enable
  initial #(EnableNs) en = 1'b1;

  // Drive the load
  initial begin
    wait (model.analog.loaded);
    if (mode == "step")
      forever begin
        #(StepNs);
        iload = step_load($realtime);
      end
  end

  // Write the table and stop
  initial begin
    int row;
    wait (model.analog.loaded);
    row = 0;
    while ($realtime < stop_ns - RowNs / 2) begin
      if (table_file != 0) write_row();
      #(RowNs);
      row++;
      if (row % 5000 == 0) $display("model_bench: %.0f ns", $realtime);
    end
    if (table_file != 0) begin
      write_row();
      $fclose(table_file);
    end

    if (rises < 2) $fatal(1, "model_bench: CLK rose %0d times in the steady window", rises);
    $display("period_ns = %.4f", (last_rise_ns - first_rise_ns) / (rises - 1));
    $display("timeouts = %0d", model.analog.timeouts);
    $finish;
  end

endmodule
