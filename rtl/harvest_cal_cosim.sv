// Top of the calibration logic for ngspice d_cosim, with one input and one output vector.
module harvest_cal_cosim (
  input  logic [7:0]  din,   // {code_in, force, cmp, start, rst_n, clk}
  output logic [13:0] dout   // complements of {done, busy, strobe, swap, sample, en, sel}
);

  logic [7:0] sel;
  logic       en, sample, swap, strobe, busy, done;

  harvest_cal logic_core (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cmp     (din[3]),
    .\force  (din[4]),
    .code_in (din[7:5]),
    .sel,
    .en,
    .sample,
    .swap,
    .strobe,
    .busy,
    .done
  );

  // The compiled model sees no reset edge when rst_n is already low at its first evaluation, so the
  // registers keep their zero start values until the first clock edge. Show the reset code (2) meanwhile.
  logic [7:0] sel_shown;

  assign sel_shown = din[1] || din[4] ? sel : 8'b0000_0100;

  // Each output passes one kit inverter on VDDC, which restores the polarity.
  assign dout = ~{done, busy, strobe, swap, sample, en, sel_shown};

endmodule
