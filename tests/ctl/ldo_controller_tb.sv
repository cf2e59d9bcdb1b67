// Loop controller testbench

`timescale 1ns / 1ps

module ldo_controller_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        up = 1'b0;
  logic [31:0] therm;
  logic [31:0] expected;
  logic [31:0] stored_pattern;
  `include "check.svh"

  ldo_controller dut (.clk, .rst_n, .up, .therm);

  always #5 clk = ~clk;

  // Count group clock pulses and UP copy moves
  int          group_pulses[8] = '{0, 0, 0, 0, 0, 0, 0, 0};
  int          copy_moves[8] = '{0, 0, 0, 0, 0, 0, 0, 0};
  logic [7:0]  last_copy = 8'hFF;

  for (genvar g = 0; g < 8; g++) begin : pulse_count
    always @(posedge dut.group_clock[g]) group_pulses[g]++;
  end

  always @(dut.select_n) begin
    for (int g = 0; g < 8; g++)
      if (dut.select_n[g] !== last_copy[g]) copy_moves[g]++;
    last_copy = dut.select_n;
  end

  // Compare the group pulse counts with the groups expected to be clocked
  function automatic bit only_groups(input logic [7:0] clocked, input int pulses);
    for (int g = 0; g < 8; g++)
      if (group_pulses[g] != (clocked[g] ? pulses : 0)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic clear_counts();
    group_pulses = '{0, 0, 0, 0, 0, 0, 0, 0};
    copy_moves = '{0, 0, 0, 0, 0, 0, 0, 0};
  endtask

  // Reference: the ungated shift register
  function automatic logic [31:0] shifted(input logic [31:0] code, input logic step_up);
    return step_up ? {code[30:0], 1'b1} : {1'b0, code[31:1]};
  endfunction

  function automatic int ones(input logic [31:0] code);
    return $countones(code);
  endfunction

  function automatic bit is_thermometer(input logic [31:0] code);
    return (code & (code + 32'd1)) == 32'd0;
  endfunction


  // Clock once, then compare with the reference
  task automatic clock(input logic step_up, output bit agrees);
    @(negedge clk);
    up = step_up;
    expected = shifted(expected, step_up);
    @(posedge clk);
    #1;
    agrees = (therm === expected);
  endtask

  // Run a sequence, every clock against the reference
  task automatic run(input string name, input int count, input int pattern, input int final_ones);
    bit agrees;
    bit all_match = 1'b1;
    bit single_steps = 1'b1;
    int previous;
    string first_miss = "";
    for (int k = 0; k < count; k++) begin
      logic step_up;
      case (pattern)
        0: step_up = 1'b0;
        1: step_up = 1'b1;
        default: step_up = k[0] ? 1'b0 : 1'b1;
      endcase
      previous = ones(therm);
      clock(step_up, agrees);
      if (!agrees && all_match)
        first_miss = $sformatf("clock %0d: therm %b, expected %b", k + 1, therm, expected);
      all_match &= agrees;
      if (ones(therm) - previous > 1 || previous - ones(therm) > 1) single_steps = 1'b0;
    end
    check({name, " follows the ungated shift register"}, all_match, first_miss);
    check({name, " moves at most one unit a clock"}, single_steps, "a clock moved the count by more than one");
    if (final_ones >= 0)
      check({name, $sformatf(" ends at code %0d", final_ones)},
            is_thermometer(therm) && ones(therm) == final_ones,
            $sformatf("therm %b", therm));
  endtask

  // Load a code into the flops, as a bad clock edge could leave it
  task automatic load(input logic [31:0] code);
    @(posedge clk);
    #1;
    stored_pattern = code;
    force dut.group[0].stored = stored_pattern[3:0];
    force dut.group[1].stored = stored_pattern[7:4];
    force dut.group[2].stored = stored_pattern[11:8];
    force dut.group[3].stored = stored_pattern[15:12];
    force dut.group[4].stored = stored_pattern[19:16];
    force dut.group[5].stored = stored_pattern[23:20];
    force dut.group[6].stored = stored_pattern[27:24];
    force dut.group[7].stored = stored_pattern[31:28];
    #1;
    release dut.group[0].stored;
    release dut.group[1].stored;
    release dut.group[2].stored;
    release dut.group[3].stored;
    release dut.group[4].stored;
    release dut.group[5].stored;
    release dut.group[6].stored;
    release dut.group[7].stored;
    #1;
    expected = code;
    check($sformatf("load %b", code), therm === code, $sformatf("therm %b", therm));
  endtask

  initial begin
    bit alternating_ok;
    bit agrees;
    bit walk_ok;
    int code;
    string walk_miss;
    int unsigned seed;

    // Assert the reset with an edge
    rst_n = 1'b1;
    #2 rst_n = 1'b0;
    #10;
    check("reset gives code 0", therm === 32'd0, $sformatf("therm %b", therm));
    @(negedge clk);
    rst_n = 1'b1;
    expected = 32'd0;

    // Saturate both ways
    run("40 ups", 40, 1, 32);
    run("40 downs", 40, 0, 0);

    // Walk to mid code
    run("16 ups", 16, 1, 16);

    // Alternate about code 16
    alternating_ok = 1'b1;
    for (int k = 0; k < 20; k++) begin
      clock(~k[0], agrees);
      if (!agrees || ones(therm) != (k[0] ? 16 : 17) || !is_thermometer(therm)) alternating_ok = 1'b0;
    end
    check("alternating up and down moves by exactly one", alternating_ok, $sformatf("therm %b", therm));

    // Clock at most two groups an edge at a thermometer code
    // (a boundary lies in the wide windows of at most two groups)
    begin
      int most;
      most = 0;
      for (int k = 0; k < 40; k++) begin
        clock(k < 16 ? 1'b0 : 1'b1, agrees);
        most = $countones(dut.group_clock) > most ? $countones(dut.group_clock) : most;
      end
      check("at most two groups clocked an edge", most >= 1 && most <= 2, $sformatf("%0d groups", most));
      run("8 downs to mid code", 8, 0, 16);
    end

    // Alternate about code 12: only groups 2 and 3 move and are clocked
    // (their windows hold bits 6 to 17; groups 1 and 4 see bits 2 to 9 all
    // ones and 14 to 21 all zeros)
    begin
      bit still;
      run("4 downs to code 12", 4, 0, 12);
      clear_counts();
      for (int k = 0; k < 20; k++) clock(~k[0], agrees);
      still = 1'b1;
      for (int g = 0; g < 8; g++)
        if (g != 2 && g != 3 && copy_moves[g] != 0) still = 1'b0;
      check("UP copies away from the boundary stay still", still,
            $sformatf("moves %p", copy_moves));
      check("UP copies of groups 2 and 3 follow UP", copy_moves[2] >= 19 && copy_moves[3] >= 19,
            $sformatf("moves %p", copy_moves));
      check("only groups 2 and 3 are clocked about code 12", only_groups(8'b0000_1100, 20),
            $sformatf("group pulses %p", group_pulses));
      run("4 ups back to mid code", 4, 1, 16);
    end

    // Alternate about code 24: only groups 5 and 6 are clocked
    begin
      run("8 ups to code 24", 8, 1, 24);
      clear_counts();
      for (int k = 0; k < 20; k++) clock(~k[0], agrees);
      check("only groups 5 and 6 are clocked about code 24", only_groups(8'b0110_0000, 20),
            $sformatf("group pulses %p", group_pulses));
      run("8 downs back to mid code", 8, 0, 16);
    end

    // Alternate at both ends
    run("16 ups to full scale", 16, 1, 32);
    run("alternating at 32", 8, 2, 31);
    run("31 downs", 31, 0, 0);
    run("alternating at 0", 8, 2, 0);

    // Heal a split code upwards
    load(32'h00F0_F00F);
    run("split code, 32 ups", 32, 1, 32);

    // Heal a split code downwards
    load(32'h0FF0_00FF);
    run("split code, 32 downs", 32, 0, 0);

    // Heal a code split inside a group
    load(32'h0000_5A5A);
    run("split inside groups, 32 ups", 32, 1, 32);

    // Walk at random against a saturating count
    // (a fixed linear congruential sequence, equal in every simulator)
    seed = 7;
    code = ones(therm);
    walk_ok = 1'b1;
    walk_miss = "";
    for (int k = 0; k < 2000; k++) begin
      logic step_up;
      seed = seed * 32'd1103515245 + 32'd12345;
      step_up = ((seed >> 16) % 5) < 2 + (k / 500) % 2;
      clock(step_up, agrees);
      code = step_up ? (code < 32 ? code + 1 : 32) : (code > 0 ? code - 1 : 0);
      if (walk_ok && !(agrees && is_thermometer(therm) && ones(therm) == code)) begin
        walk_ok = 1'b0;
        walk_miss = $sformatf("clock %0d: therm %b, expected code %0d", k + 1, therm, code);
      end
    end
    check("2000 random steps keep a thermometer code equal to the count", walk_ok, walk_miss);

    // Reset from full scale
    run("40 ups before reset", 40, 1, 32);
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check("asynchronous reset from 32 gives 0", therm === 32'd0, $sformatf("therm %b", therm));

    // Hold the reset through clocks
    up = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check("clocks during reset keep code 0", therm === 32'd0, $sformatf("therm %b", therm));

    // Release the reset and climb
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    expected = 32'd1;
    check("first clock after reset gives code 1", therm === 32'd1, $sformatf("therm %b", therm));
    run("2 more ups", 2, 1, 3);

    $display("%0d passed, %0d failed", passed, failed);
    // Exit through C++ so that the summary stays the last line
`ifdef VERILATOR
    if (failed != 0) $c("std::exit(1);");
    else $c("std::exit(0);");
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
