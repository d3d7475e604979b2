// Locks the start-up calibration against the model at each listed operating point, with an ideal comparator.
module cal_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic [7:0] sel;
  logic       en, sample, swap, strobe, busy, done;
  real        pin_dbm = 6.0, rload = 250.0, vout, pce, held = 0.0;

  harvest_cal logic_under_test (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .\force (1'b0), .code_in(3'd0),
    .sel(sel), .en(en), .sample(sample), .swap(swap), .strobe(strobe), .busy(busy), .done(done));

  harvest_model model (.pin_dbm(pin_dbm), .rload(rload), .sel(sel), .vout(vout), .pce(pce));

  always #50 clk = ~clk;   // 10 MHz

  // IDEAL SENSE AND COMPARATOR
  // The hold cap takes VOUT/2 while sample is high, and the comparator says
  // the present half of VOUT is above the held one, or below it when swapped.
  always @(negedge clk) if (sample) held = 0.5 * vout;
  assign cmp = swap ? (held > 0.5 * vout) : (0.5 * vout > held);

  initial begin
    string points_path, out_path, line;
    int    points, out, fields, number, cycles;
    real   power, load;

    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "cal_tb: no +points=PATH");
    if (!$value$plusargs("out=%s", out_path))       $fatal(1, "cal_tb: no +out=PATH");
    points = $fopen(points_path, "r");
    if (points == 0) $fatal(1, "cal_tb: cannot open %s", points_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cal_tb: cannot write %s", out_path);
    $fdisplay(out, "pin_dbm rload code cycles vout_v pce");

    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;

    number = 0;
    while ($fgets(line, points) > 0) begin
      number++;
      fields = $sscanf(line, "%f %f", power, load);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "cal_tb: %s line %0d is not pin_dbm rload", points_path, number);
      pin_dbm = power;
      rload = load;

      // start edge off the clock edges, then count cycles from it to done
      @(posedge clk);
      #13 start = 1'b1;
      cycles = 0;
      while (!busy) begin
        @(posedge clk);
        cycles++;
        if (cycles > 10) $fatal(1, "cal_tb: the search did not begin at %g dBm, %g ohm", power, load);
      end
      start = 1'b0;
      while (!done) begin
        @(posedge clk);
        cycles++;
        if (cycles > 200) $fatal(1, "cal_tb: no lock within 200 cycles at %g dBm, %g ohm", power, load);
      end
      if (!$onehot(sel)) $fatal(1, "cal_tb: select %b is not one-hot after lock", sel);
      $fdisplay(out, "%.4f %.2f %0d %0d %.6f %.6f", pin_dbm, rload, $clog2(sel), cycles, vout, pce);
    end
    $fclose(points);
    $fclose(out);
    $finish;
  end

endmodule
