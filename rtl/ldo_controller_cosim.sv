// Loop controller for cosimulation

`timescale 1ns / 1ps

module ldo_controller_cosim (
  input  logic [2:0]  pins,
  output logic [31:0] therm
);

  // Pack the inputs as {clk, rst_n, up}. Verilator reorders separate ports,
  // and d_cosim connects them in that order, so one vector keeps them fixed.
  ldo_controller controller (
    .clk  (pins[2]),
    .rst_n(pins[1]),
    .up   (pins[0]),
    .therm
  );

endmodule
