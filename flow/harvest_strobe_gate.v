// Strobe clock gate for the flow, built from the kit's cells.
module harvest_strobe_gate (
  input  clk,
  input  rst_n,
  input  enable,
  output strobe
);

  wire gating_clock;

  sky130_fd_sc_hd__nor2b_1 reset_gate (.A(clk), .B_N(rst_n), .Y(gating_clock));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(gating_clock), .GATE(enable), .GCLK(strobe));

endmodule
