// Runs the model over a list of operating points and writes one table row each.
module model_tb;

  real        pin_dbm, rload, vout, pce;
  logic [7:0] sel;

  harvest_model model (.pin_dbm(pin_dbm), .rload(rload), .sel(sel), .vout(vout), .pce(pce));

  initial begin
    string points_path, out_path, line;
    int    points, out, fields, code, number;
    real   power, load;

    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "model_tb: no +points=PATH");
    if (!$value$plusargs("out=%s", out_path))       $fatal(1, "model_tb: no +out=PATH");
    points = $fopen(points_path, "r");
    if (points == 0) $fatal(1, "model_tb: cannot open %s", points_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    $fdisplay(out, "pin_dbm rload code vout_v pce rf_amplitude_v vbn_v vbp_v branch_current_a alpha_deg cycles");

    sel = 8'h00;
    #1;
    number = 0;
    while ($fgets(line, points) > 0) begin
      number++;
      fields = $sscanf(line, "%f %f %d", power, load, code);
      if (fields <= 0) continue;
      if (fields != 3 || code < 0 || code > 7)
        $fatal(1, "model_tb: %s line %0d is not pin_dbm rload code", points_path, number);
      pin_dbm = power;
      rload = load;
      sel = 8'h01 << code;
      #1;
      $fdisplay(out, "%.4f %.2f %0d %.6f %.6f %.6f %.6f %.6f %.6g %.3f %0d", pin_dbm, rload, code, vout, pce,
                model.rf_amplitude, model.vbn_level, model.vbp_level, model.branch_current,
                model.alpha_ideal * 180.0 / 3.14159265358979, model.cycles_run);
    end
    $fclose(points);
    $fclose(out);
    $finish;
  end

endmodule
