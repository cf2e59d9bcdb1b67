// Loop controller: gated thermometer shift register

`timescale 1ns / 1ps

module ldo_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        up,
  output logic [31:0] therm
);

  localparam int Bits = 32;
  localparam int GroupSize = 4;
  localparam int Groups = Bits / GroupSize;
  localparam int Halves = 2;
  localparam int HalfGroups = Groups / Halves;

  // Every bit is stored true in a reset flop with both outputs. A bit's next
  // value is an inverting mux (mux2i) of its neighbours' inverted outputs, so
  // one gate stands between flops and no flop is a set flop.
  logic [Bits-1:0]   q;
  logic [Bits-1:0]   q_n;
  logic [Bits-1:0]   d;
  logic [Bits+1:0]   q_n_extended;
  logic [Groups-1:0] enable;
  logic [Groups-1:0] select_n;
  logic [Groups-1:0] group_clock;
  logic [Halves-1:0] half_enable;
  logic [Halves-1:0] half_clock;

  assign therm = q;

  // Add virtual bits -1 = 1 and 32 = 0
  // One kit tie cell gives both constants to the end muxes.
  logic tie_high;
  logic tie_low;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__conb_1 tie (.HI(tie_high), .LO(tie_low));
`else
  assign tie_high = 1'b1;
  assign tie_low = 1'b0;
`endif

  assign q_n_extended = {tie_high, q_n, tie_low};

  // Shift one unit up or down
  // Bit i takes bit i-1 going up and bit i+1 going down; the ends take the
  // virtual bits, which saturates the code at 0 and 32. The select is the
  // group's inverted copy of UP (below), so A0 is the up neighbour.
  for (genvar i = 0; i < Bits; i++) begin : step
`ifdef SYNTHESIS
    sky130_fd_sc_hd__mux2i_1 select (
      .A0(q_n_extended[i]),
      .A1(q_n_extended[i + 2]),
      .S (select_n[i / GroupSize]),
      .Y (d[i])
    );
`else
    assign d[i] = !(select_n[i / GroupSize] ? q_n_extended[i + 2] : q_n_extended[i]);
`endif
  end

  // Enable groups near a boundary
  // A group is clocked unless its window, the group and two bits either
  // side, is all ones or all zeros. One bit either side would do for the
  // next edge; the second makes the enable a cycle early. A code moves at
  // most one unit an edge, so a group whose narrow window differs after an
  // edge had a differing wide window before it: its enable is already high,
  // and a single-bit move holds it high without a glitch (each half below
  // sees only the true or only the inverted outputs). The enable therefore
  // has two periods to settle, and a late fall clocks a group whose bits all
  // equal their neighbours, which reloads the same code. This holds for any
  // code, not only a thermometer one.
  for (genvar g = 0; g < Groups; g++) begin : boundary
    localparam int Low = GroupSize * g;
    logic lower_ones;
    logic upper_ones;
    logic lower_zeros;
    logic upper_zeros;

    // The end groups hold virtual bits, so one of their conditions is
    // constant and their halves are three bits.
    if (g == 0) begin : first
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nor3_1 lower (.A(q_n[0]), .B(q_n[1]), .C(q_n[2]), .Y(lower_ones));
      sky130_fd_sc_hd__nor3_1 upper (.A(q_n[3]), .B(q_n[4]), .C(q_n[5]), .Y(upper_ones));
      sky130_fd_sc_hd__nand2_1 either (.A(lower_ones), .B(upper_ones), .Y(enable[g]));
`else
      assign lower_ones = !(q_n[0] || q_n[1] || q_n[2]);
      assign upper_ones = !(q_n[3] || q_n[4] || q_n[5]);
      assign enable[g] = !(lower_ones && upper_ones);
`endif
    end else if (g == Groups - 1) begin : last
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nor3_1 lower (.A(q[Low - 2]), .B(q[Low - 1]), .C(q[Low]), .Y(lower_zeros));
      sky130_fd_sc_hd__nor3_1 upper (.A(q[Low + 1]), .B(q[Low + 2]), .C(q[Low + 3]), .Y(upper_zeros));
      sky130_fd_sc_hd__nand2_1 either (.A(lower_zeros), .B(upper_zeros), .Y(enable[g]));
`else
      assign lower_zeros = !(q[Low - 2] || q[Low - 1] || q[Low]);
      assign upper_zeros = !(q[Low + 1] || q[Low + 2] || q[Low + 3]);
      assign enable[g] = !(lower_zeros && upper_zeros);
`endif
    end else begin : middle
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nor4_1 lower_one (
        .A(q_n[Low - 2]), .B(q_n[Low - 1]), .C(q_n[Low]), .D(q_n[Low + 1]), .Y(lower_ones));
      sky130_fd_sc_hd__nor4_1 upper_one (
        .A(q_n[Low + 2]), .B(q_n[Low + 3]), .C(q_n[Low + 4]), .D(q_n[Low + 5]), .Y(upper_ones));
      sky130_fd_sc_hd__nor4_1 lower_zero (
        .A(q[Low - 2]), .B(q[Low - 1]), .C(q[Low]), .D(q[Low + 1]), .Y(lower_zeros));
      sky130_fd_sc_hd__nor4_1 upper_zero (
        .A(q[Low + 2]), .B(q[Low + 3]), .C(q[Low + 4]), .D(q[Low + 5]), .Y(upper_zeros));
      sky130_fd_sc_hd__a22oi_1 neither (
        .A1(lower_ones), .A2(upper_ones),
        .B1(lower_zeros), .B2(upper_zeros), .Y(enable[g]));
`else
      assign lower_ones = !(|q_n[Low - 2 +: 4]);
      assign upper_ones = !(|q_n[Low + 2 +: 4]);
      assign lower_zeros = !(|q[Low - 2 +: 4]);
      assign upper_zeros = !(|q[Low + 2 +: 4]);
      assign enable[g] = !((lower_ones && upper_ones) || (lower_zeros && upper_zeros));
`endif
    end
  end

  // Copy UP to each enabled group
  // Only an enabled group's four selects follow UP; a disabled group's copy
  // rests high. The copy needs no latch: a group whose bits can move at an
  // edge (its window one bit either side differs) has had its enable high
  // and glitch-free since the edge before, and UP is stable about the edge,
  // so its copy is too. In any other group both mux inputs equal the bit, so
  // its select does not matter. The enable reaches the select in two periods
  // like the clock gate's, and UP loads one gate input a group.
  for (genvar g = 0; g < Groups; g++) begin : copy
`ifdef SYNTHESIS
    sky130_fd_sc_hd__nand2_1 up_copy (.A(enable[g]), .B(up), .Y(select_n[g]));
`else
    assign select_n[g] = !(up && enable[g]);
`endif
  end

  // Enable each half
  // A half is clocked when any of its groups is enabled, so a group's gater
  // is clocked only while its half is: six gaters a clock instead of eight
  // while the boundary stays in one half. The OR adds two gates to the
  // enable's two-period path.
  for (genvar h = 0; h < Halves; h++) begin : half_gate
    localparam int First = HalfGroups * h;
`ifdef SYNTHESIS
    logic lower_idle;
    logic upper_idle;

    // Take the OR as NOR2 and NAND2; or4_1 would cost 1.5 ns at ss
    sky130_fd_sc_hd__nor2_1 lower (.A(enable[First]), .B(enable[First + 1]), .Y(lower_idle));
    sky130_fd_sc_hd__nor2_1 upper (.A(enable[First + 2]), .B(enable[First + 3]), .Y(upper_idle));
    sky130_fd_sc_hd__nand2_1 any (.A(lower_idle), .B(upper_idle), .Y(half_enable[h]));
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
      .CLK (clk),
      .GATE(half_enable[h]),
      .GCLK(half_clock[h])
    );
`else
    logic enable_latched;

    assign half_enable[h] = |enable[First +: HalfGroups];

    always_latch
      if (!clk) enable_latched = half_enable[h];

    assign half_clock[h] = clk & enable_latched;
`endif
  end

  // Gate and register each group
  for (genvar g = 0; g < Groups; g++) begin : group
    localparam int Low = GroupSize * g;
    localparam int Half = g / HalfGroups;

    // Synthesis places the kit's latch clock gate and flops; simulators
    // (Verilator, Icarus) take the equivalent latch, AND and flops below.
    // Both gater levels are dlclkp_2: a dlclkp_4 above them shrinks a 0.7 ns
    // low clock phase to 0.60 ns at the flops at ss, below their 0.63 ns.
    // The second gater delays THERM by about 0.45 ns at ss and gives UP's
    // copy its setup.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
      .CLK (half_clock[Half]),
      .GATE(enable[g]),
      .GCLK(group_clock[g])
    );

    for (genvar b = Low; b < Low + GroupSize; b++) begin : bit_flop
      sky130_fd_sc_hd__dfrbp_1 flop (
        .CLK    (group_clock[g]),
        .D      (d[b]),
        .RESET_B(rst_n),
        .Q      (q[b]),
        .Q_N    (q_n[b])
      );
    end
`else
    logic enable_latched;
    logic [GroupSize-1:0] stored;

    always_latch
      if (!half_clock[Half]) enable_latched = enable[g];

    assign group_clock[g] = half_clock[Half] & enable_latched;

    always_ff @(posedge group_clock[g] or negedge rst_n)
      if (!rst_n) stored <= '0;
      else        stored <= d[Low +: GroupSize];

    assign q[Low +: GroupSize] = stored;
    assign q_n[Low +: GroupSize] = ~stored;
`endif
  end

endmodule
