// Cosimulation output buffer

module controller_buffer (input A, output X);

  // Match the wrapper's output stage
  sky130_fd_sc_hd__buf_1 stage (.A(A), .X(X));

endmodule
