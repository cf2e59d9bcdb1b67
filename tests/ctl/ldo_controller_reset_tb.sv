// Loop controller reset test

`timescale 1ns / 1ps

module ldo_controller_reset_tb;

  typedef enum {ClockUnknown, ClockLow, ClockHigh, ClockRunning} clock_mode_t;

  logic        clk;
  logic        rst_n;
  logic        up;
  logic [31:0] rtl_therm;
  logic [31:0] netlist_therm;
  clock_mode_t clock_mode = ClockUnknown;

  logic [31:0] rtl_unknown = '0;
  logic [31:0] netlist_unknown = '0;
  string       rtl_first[32];
  string       netlist_first[32];
  string       where;
  int          points = 0;
  int          case_hits = 0;
  int          cases = 0;
  logic        up_values[3] = '{1'bx, 1'b0, 1'b1};

  ldo_controller rtl (.clk, .rst_n, .up, .therm(rtl_therm));

  // Connect the netlist by position: clk, rst_n, up, therm[0] to therm[31]
  ldo_controller_netlist netlist (
    clk, rst_n, up,
    netlist_therm[0], netlist_therm[1], netlist_therm[2], netlist_therm[3], netlist_therm[4],
    netlist_therm[5], netlist_therm[6], netlist_therm[7], netlist_therm[8], netlist_therm[9],
    netlist_therm[10], netlist_therm[11], netlist_therm[12], netlist_therm[13], netlist_therm[14],
    netlist_therm[15], netlist_therm[16], netlist_therm[17], netlist_therm[18], netlist_therm[19],
    netlist_therm[20], netlist_therm[21], netlist_therm[22], netlist_therm[23], netlist_therm[24],
    netlist_therm[25], netlist_therm[26], netlist_therm[27], netlist_therm[28], netlist_therm[29],
    netlist_therm[30], netlist_therm[31]
  );

  // Drive the clock in its mode, edges on a 5 ns grid
  // The bench acts 2 ns off the grid, so no check or input change meets an edge.
  initial forever begin
    case (clock_mode)
      ClockUnknown: clk = 1'bx;
      ClockLow:     clk = 1'b0;
      ClockHigh:    clk = 1'b1;
      ClockRunning: clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    endcase
    #5;
  end

  function automatic logic [31:0] unknown_mask(input logic [31:0] value);
    logic [31:0] mask;
    for (int i = 0; i < 32; i++) mask[i] = $isunknown(value[i]);
    return mask;
  endfunction

  // Record every output bit that is X or Z
  task automatic check_point(input string point);
    logic [31:0] rtl_mask;
    logic [31:0] netlist_mask;
    rtl_mask = unknown_mask(rtl_therm);
    netlist_mask = unknown_mask(netlist_therm);
    points++;
    case_hits += $countones(rtl_mask) + $countones(netlist_mask);
    for (int i = 0; i < 32; i++) begin
      if (rtl_mask[i] && !rtl_unknown[i]) rtl_first[i] = {where, ", ", point};
      if (netlist_mask[i] && !netlist_unknown[i]) netlist_first[i] = {where, ", ", point};
    end
    rtl_unknown |= rtl_mask;
    netlist_unknown |= netlist_mask;
  endtask

  function automatic string clock_name(input clock_mode_t mode);
    case (mode)
      ClockUnknown: return "clock unknown";
      ClockLow:     return "clock idle low";
      ClockHigh:    return "clock idle high";
      default:      return "clock running";
    endcase
  endfunction

  // Reset from an unknown state or a code, then clock with UP known
  task automatic reset_case(input clock_mode_t mode, input logic up_in_reset, input int climb);
    logic [4:0] release_ups;
    int unknown_before;
    cases++;
    case_hits = 0;

    // Clock with the reset and UP unknown, or climb to a code with the reset released
    // Twenty clocks spread the unknown UP into the code, then the clock goes
    // unknown too.
    if (climb == 0) begin
      clock_mode = ClockRunning;
      rst_n = 1'bx;
      up = 1'bx;
      #200;
      clock_mode = ClockUnknown;
      #20;
      where = $sformatf("%s, UP %b in reset, after unknown inputs", clock_name(mode), up_in_reset);
    end else begin
      clock_mode = ClockRunning;
      up = 1'b1;
      repeat (climb) #10;
      if ($isunknown(rtl_therm))
        where = $sformatf("%s, UP %b in reset, from an unknown code", clock_name(mode), up_in_reset);
      else
        where = $sformatf("%s, UP %b in reset, from code %0d", clock_name(mode), up_in_reset,
                          $countones(rtl_therm));
    end

    // Assert the reset
    clock_mode = mode;
    up = up_in_reset;
    #10 unknown_before = $countones(unknown_mask(rtl_therm)) + $countones(unknown_mask(netlist_therm));
    rst_n = 1'b0;
    #1 check_point("1 ns into the reset");
    #14 check_point("15 ns into the reset");
    #20 check_point("35 ns into the reset");

    // Release with UP known
    // The kit's flop model turns a release under an unknown clock into X, and
    // a clock gate that has latched an unknown enable gives an unknown clock
    // while the clock is high. The gate holds a 0 or a 1 in silicon and its
    // flops see no edge, so the clock is brought low before the release
    // unless the gates latched a known code before the reset.
    release_ups = 5'b01101 ^ climb[4:0];
    up = release_ups[0];
    if (mode == ClockUnknown || mode == ClockLow || (mode == ClockHigh && climb == 0))
      clock_mode = ClockLow;
    #10 check_point($sformatf("clock %s before the release", clk === 1'b1 ? "high" : "low"));
    if (mode == ClockRunning) @(negedge clk) #2;
    rst_n = 1'b1;
    #1 check_point("1 ns after the release");

    // Clock a few times with UP known
    clock_mode = ClockRunning;
    for (int k = 0; k < 5; k++) begin
      @(posedge clk);
      #2 check_point($sformatf("clock %0d after the release, UP %b", k + 1, up));
      up = release_ups[(k + 1) % 5];
    end

    $display("case %0d: %s: %0d output bits unknown before the reset, %0d over the checks",
             cases, where, unknown_before, case_hits);
  endtask

  initial begin
    int unknown_outputs;

    // Test the unknown mask on a known answer
    if ($countones(unknown_mask(32'b0000_x000_z000_0000_1111_0000_xxzz_0001)) != 6
        || unknown_mask(32'hFFFF_0000) != 32'd0)
      $fatal(1, "unknown mask fails its known answer");

    // Every input starts unknown
    #22;

    // Reset in every clock mode with UP unknown, low and high
    for (int mode = ClockUnknown; mode <= ClockRunning; mode++)
      foreach (up_values[u]) begin
        reset_case(clock_mode_t'(mode), up_values[u], 0);
        reset_case(clock_mode_t'(mode), up_values[u], 7 + 9 * u + 5 * mode);
      end

    // List every bit found unknown
    for (int i = 0; i < 32; i++)
      if (rtl_unknown[i]) $display("unknown: rtl therm[%0d], first at %s", i, rtl_first[i]);
    for (int i = 0; i < 32; i++)
      if (netlist_unknown[i]) $display("unknown: netlist therm[%0d], first at %s", i, netlist_first[i]);
    unknown_outputs = $countones(rtl_unknown) + $countones(netlist_unknown);
    $display("%0d cases, %0d check points on the RTL and the netlist", cases, points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
