// Clock gate for the comparator strobe, with the behaviour of the kit's dlclkp cell behind a reset gate.
module harvest_strobe_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic strobe
);

  // Reset holds the gating clock low, so the latch follows the cleared enable at once and the strobe
  // drops even when reset arrives in the low half of the clock. The flow builds the same gate from
  // the kit's nor2b and dlclkp cells.
  wire gating_clock = ~clk & rst_n;

  // DLCLKP
  logic held;

  always_latch
    if (!gating_clock) held = enable;

  assign strobe = gating_clock & held;

endmodule
