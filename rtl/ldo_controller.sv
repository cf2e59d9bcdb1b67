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

  // Every bit is stored true in a reset flop with both outputs. A bit's next
  // value is an inverting mux (mux2i) of its neighbours' inverted outputs, so
  // one gate stands between flops and no flop is a set flop. Q_N drives only
  // the two muxes, and Q drives THERM and the first of two inverters that
  // copy the bit for the boundary gates, so neither flop output carries the
  // enable logic.
  logic [Bits-1:0]   q;
  logic [Bits-1:0]   q_n;
  logic [Bits-1:0]   window_q_n;
  logic [Bits-1:0]   window_q;
  logic [Bits-1:0]   d;
  logic [Bits+1:0]   q_n_extended;
  logic [Groups-1:0] enable;
  logic [Groups-1:0] select_n;
  logic [Groups-1:0] group_clock;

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

  // Copy each bit both ways for the boundary gates
  // The top two bits sit only in the last group's window, which looks for
  // zeros alone, so they need no true copy.
  for (genvar i = 0; i < Bits; i++) begin : copy_bit
`ifdef SYNTHESIS
    sky130_fd_sc_hd__inv_1 invert (.A(q[i]), .Y(window_q_n[i]));
    if (i < Bits - 2) begin : true_copy
      sky130_fd_sc_hd__inv_1 restore (.A(window_q_n[i]), .Y(window_q[i]));
    end
`else
    assign window_q_n[i] = !q[i];
    assign window_q[i] = !window_q_n[i];
`endif
  end

  // Enable groups near a boundary
  // A group is clocked unless its window, the group and two bits either
  // side, is all ones or all zeros. One bit either side would do for the
  // next edge; the second makes the enable a cycle early. A code moves at
  // most one unit an edge, so a group whose narrow window differs after an
  // edge had a differing wide window before it: its enable is already high,
  // and a single-bit move holds it high without a glitch (a bit sits in one
  // half of a window, and a half's all-ones and all-zeros gates cannot both
  // change). The enable therefore has two periods to settle, and a late fall
  // clocks a group whose bits all equal their neighbours, which reloads the
  // same code. This holds for any code, not only a thermometer one.
  for (genvar g = 0; g < Groups; g++) begin : boundary
    localparam int Low = GroupSize * g;
    logic lower_not_ones;
    logic upper_not_ones;
    logic lower_not_zeros;
    logic upper_not_zeros;

    // Take every condition as a NAND of the bit copies
    // NAND gates stack their slow PMOS in parallel, so the enable settles
    // well inside its two periods at ss. The end groups hold virtual bits, so
    // one of their conditions is constant and their halves are three bits.
    if (g == 0) begin : first
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nand3_1 lower (.A(window_q[0]), .B(window_q[1]), .C(window_q[2]), .Y(lower_not_ones));
      sky130_fd_sc_hd__nand3_1 upper (.A(window_q[3]), .B(window_q[4]), .C(window_q[5]), .Y(upper_not_ones));
      sky130_fd_sc_hd__or2_1 either (.A(lower_not_ones), .B(upper_not_ones), .X(enable[g]));
`else
      assign lower_not_ones = !(&window_q[0 +: 3]);
      assign upper_not_ones = !(&window_q[3 +: 3]);
      assign enable[g] = lower_not_ones || upper_not_ones;
`endif
    end else if (g == Groups - 1) begin : last
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nand3_1 lower (.A(window_q_n[Low - 2]), .B(window_q_n[Low - 1]), .C(window_q_n[Low]), .Y(lower_not_zeros));
      sky130_fd_sc_hd__nand3_1 upper (.A(window_q_n[Low + 1]), .B(window_q_n[Low + 2]), .C(window_q_n[Low + 3]), .Y(upper_not_zeros));
      sky130_fd_sc_hd__or2_1 either (.A(lower_not_zeros), .B(upper_not_zeros), .X(enable[g]));
`else
      assign lower_not_zeros = !(&window_q_n[Low - 2 +: 3]);
      assign upper_not_zeros = !(&window_q_n[Low + 1 +: 3]);
      assign enable[g] = lower_not_zeros || upper_not_zeros;
`endif
    end else begin : middle
`ifdef SYNTHESIS
      sky130_fd_sc_hd__nand4_1 lower_one (
        .A(window_q[Low - 2]), .B(window_q[Low - 1]), .C(window_q[Low]), .D(window_q[Low + 1]), .Y(lower_not_ones));
      sky130_fd_sc_hd__nand4_1 upper_one (
        .A(window_q[Low + 2]), .B(window_q[Low + 3]), .C(window_q[Low + 4]), .D(window_q[Low + 5]), .Y(upper_not_ones));
      sky130_fd_sc_hd__nand4_1 lower_zero (
        .A(window_q_n[Low - 2]), .B(window_q_n[Low - 1]), .C(window_q_n[Low]), .D(window_q_n[Low + 1]), .Y(lower_not_zeros));
      sky130_fd_sc_hd__nand4_1 upper_zero (
        .A(window_q_n[Low + 2]), .B(window_q_n[Low + 3]), .C(window_q_n[Low + 4]), .D(window_q_n[Low + 5]), .Y(upper_not_zeros));
      sky130_fd_sc_hd__o22a_1 neither (
        .A1(lower_not_ones), .A2(upper_not_ones),
        .B1(lower_not_zeros), .B2(upper_not_zeros), .X(enable[g]));
`else
      assign lower_not_ones = !(&window_q[Low - 2 +: 4]);
      assign upper_not_ones = !(&window_q[Low + 2 +: 4]);
      assign lower_not_zeros = !(&window_q_n[Low - 2 +: 4]);
      assign upper_not_zeros = !(&window_q_n[Low + 2 +: 4]);
      assign enable[g] = (lower_not_ones || upper_not_ones) && (lower_not_zeros || upper_not_zeros);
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
    sky130_fd_sc_hd__nand2_4 up_copy (.A(up), .B(enable[g]), .Y(select_n[g]));
`else
    assign select_n[g] = !(up && enable[g]);
`endif
  end

  // Gate and register each group
  // One gater level on the port's clock, and a buffer from each gater to its
  // four flops. The buffer delays the flops' clock by about 0.25 ns at ss,
  // which moves UP's setup inside the 0.5 ns that the loop leaves it before
  // the clock; UP's hold stays below the 0.25 ns that UP is held after it.
  // THERM comes as much later.
  for (genvar g = 0; g < Groups; g++) begin : group
    localparam int Low = GroupSize * g;

    // Synthesis places the kit's latch clock gate, buffer and flops;
    // simulators (Verilator, Icarus) take the equivalent latch, AND and flops
    // below.
`ifdef SYNTHESIS
    logic gated_clock;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(enable[g]),
      .GCLK(gated_clock)
    );
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(gated_clock), .X(group_clock[g]));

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
      if (!clk) enable_latched = enable[g];

    assign group_clock[g] = clk & enable_latched;

    always_ff @(posedge group_clock[g] or negedge rst_n)
      if (!rst_n) stored <= '0;
      else        stored <= d[Low +: GroupSize];

    assign q[Low +: GroupSize] = stored;
    assign q_n[Low +: GroupSize] = ~stored;
`endif
  end

endmodule
