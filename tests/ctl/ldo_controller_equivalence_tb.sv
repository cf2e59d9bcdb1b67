// Loop controller: RTL against its kit-cell netlist

`timescale 1ns / 1ps

module ldo_controller_equivalence_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        up = 1'b1;
  logic [31:0] rtl_therm;
  logic [31:0] netlist_therm;
  `include "check.svh"
  int          misses = 0;
  int          ups = 0;
  int unsigned seed = 3;
  string       first_miss = "";

  ldo_controller rtl (.clk, .rst_n, .up, .therm(rtl_therm));

  // Connect the netlist by position: clk, rst_n, up, therm[0] to therm[31]
  // (yosys splits the vector port into escaped bit names)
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

  always #5 clk = ~clk;


  initial begin
    // Release the reset between edges
    #12 rst_n = 1'b1;
    check("reset gives code 0 in both", rtl_therm === 32'd0 && netlist_therm === 32'd0,
          $sformatf("rtl %b, netlist %b", rtl_therm, netlist_therm));

    // Walk at random, with a reset pulse midway
    // (a fixed linear congruential sequence; the up share drifts so that the
    // walk reaches both ends)
    for (int k = 0; k < 3000; k++) begin
      @(negedge clk);
      seed = seed * 32'd1103515245 + 32'd12345;
      up = ((seed >> 16) % 5) < 2 + (k / 300) % 2;
      ups += up;
      if (k == 1500) begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
      end
      @(posedge clk);
      #2;
      if (rtl_therm !== netlist_therm) begin
        if (misses == 0)
          first_miss = $sformatf("edge %0d: rtl %b, netlist %b", k, rtl_therm, netlist_therm);
        misses++;
      end
    end
    check("3000 random edges give equal codes", misses == 0, first_miss);
    check("the walk moved both ways", ups > 300 && ups < 2700, $sformatf("%0d ups", ups));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
