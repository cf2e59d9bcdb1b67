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

  // Odd bits are stored inverted. Each stored bit is then an inverting mux
  // (mux2i) of its neighbours' stored bits, with no inverter between flops.
  localparam logic [Bits-1:0] Inverted = 32'hAAAA_AAAA;

  logic [Bits-1:0]   state;
  logic [Bits-1:0]   next_state;
  logic [Bits+1:0]   extended;
  logic [Bits+1:0]   stored_extended;
  logic [Groups-1:0] enable;
  logic [Groups-1:0] group_clock;

  // Decode stored polarity
  assign therm = state ^ Inverted;

  // Add virtual bits -1 = 1 and 32 = 0
  assign extended = {1'b0, therm, 1'b1};

  // Shift one unit up or down
  for (genvar i = 0; i < Bits; i++) begin : step
    assign next_state[i] = (up ? extended[i] : extended[i + 2]) ^ Inverted[i];
  end

  // Enable groups next to a boundary
  // Some pair of neighbours in the window (the group and one bit either side)
  // differs exactly when the window is neither all ones nor all zeros. Taken
  // from the stored bits (virtual bits stored as 0), that is two gate levels;
  // a chain of XORs into a wide OR made the enable the controller's longest path.
  assign stored_extended = {1'b0, state, 1'b0};

  for (genvar g = 0; g < Groups; g++) begin : boundary
    localparam int Low = GroupSize * g;
    logic [2:0] even;
    logic [2:0] odd;
    assign even = {stored_extended[Low + 5], stored_extended[Low + 3], stored_extended[Low + 1]};
    assign odd = {stored_extended[Low + 4], stored_extended[Low + 2], stored_extended[Low]};
    assign enable[g] = !((&even && !(|odd)) || (!(|even) && &odd));
  end

  // Gate and register each group
  for (genvar g = 0; g < Groups; g++) begin : group
    localparam int Low = GroupSize * g;
    logic [GroupSize-1:0] stored;

    // Synthesis instantiates the kit's latch clock gate; simulators
    // (Verilator, Icarus) take the equivalent latch and AND below.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(enable[g]),
      .GCLK(group_clock[g])
    );
`else
    logic enable_latched;

    always_latch
      if (!clk) enable_latched = enable[g];

    assign group_clock[g] = clk & enable_latched;
`endif

    always_ff @(posedge group_clock[g] or negedge rst_n)
      if (!rst_n) stored <= Inverted[Low +: GroupSize];
      else        stored <= next_state[Low +: GroupSize];

    assign state[Low +: GroupSize] = stored;
  end

endmodule
