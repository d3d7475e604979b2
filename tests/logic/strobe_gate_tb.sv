// Trace of the strobe gate under random enables and asynchronous resets, for comparison between builds.
`timescale 1ns/1ps

module strobe_gate_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  wire  strobe;
  integer enable_seed = 7;
  integer reset_seed = 11;
  int   highs = 0;
  int   resets = 0;

  harvest_strobe_gate dut (.clk, .rst_n, .enable, .strobe);

  always #50 clk = ~clk;

  // ENABLE FROM A FLOP
  always @(posedge clk) enable <= #2 $random(enable_seed) & 1;

  // RESET AT ANY 10 NS STEP, EITHER CLOCK HALF
  initial begin
    repeat (400) begin
      #10;
      if ($unsigned($random(reset_seed)) % 9 == 0) rst_n = ~rst_n;
    end
  end

  // SAMPLES BETWEEN EDGES
  initial begin
    #5;
    repeat (400) begin
      if (strobe !== 1'b0 && strobe !== 1'b1) $display("%0t x", $time);
      else $display("%0t %b %b %b %b", $time, clk, rst_n, enable, strobe);
      if (strobe === 1'b1) highs++;
      if (rst_n === 1'b0) resets++;
      #10;
    end
    $display("strobe_high_samples = %0d", highs);
    $display("reset_samples = %0d", resets);
    $finish;
  end
endmodule
