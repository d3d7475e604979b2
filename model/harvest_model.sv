// Real-number model of the class-DE rectifier core: settled VOUT and PCE against input power, load and DAC code.
module harvest_model (
  input  real        pin_dbm,   // available power of the 50 ohm source, dBm
  input  real        rload,     // load resistance, ohm
  input  logic [7:0] sel,       // one-hot DAC select, as harvest_cal drives it
  output real        vout,      // settled output voltage, V
  output real        pce        // VOUT^2/(RL*Pin), fraction
);

  // GRIDS
  localparam int CODES        = 8;
  localparam int VDN_POINTS   = 19;   // vbn table, vdn from 0 V in vbn_vdn_step_v
  localparam int VOUT_POINTS  = 21;   // vbn table, vout from 0 V in vbn_vout_step_v
  localparam int RF_POINTS    = 11;   // vbp and detector tables, rfp amplitude
  localparam int RF_VOUTS     = 8;    // vbp and detector tables, vout
  localparam int SCALARS      = 39;
  localparam int COUNT        = SCALARS + CODES + VDN_POINTS * VOUT_POINTS
                                + RF_POINTS + RF_VOUTS + 3 * RF_POINTS * RF_VOUTS;
  localparam int TAP_BASE     = SCALARS;
  localparam int VBN_BASE     = TAP_BASE + CODES;
  localparam int AMPLITUDE_BASE = VBN_BASE + VDN_POINTS * VOUT_POINTS;
  localparam int RF_VOUT_BASE = AMPLITUDE_BASE + RF_POINTS;
  localparam int VBP_BASE     = RF_VOUT_BASE + RF_VOUTS;
  localparam int POWER_BASE   = VBP_BASE + RF_POINTS * RF_VOUTS;
  localparam int INPUT_C_BASE = POWER_BASE + RF_POINTS * RF_VOUTS;

  // SOLVER
  localparam int    STEPS    = 200;   // time steps a carrier cycle
  localparam int    CYCLES   = 120;   // most cycles to the steady state
  localparam real   PI       = 3.14159265358979;
  localparam real   BOLTZMANN_Q = 8.617333e-5;
  localparam real   SLOPE_FACTOR = 1.5;  // subthreshold slope factor n of the switches
  localparam real   VOUT_GAIN = 0.3;     // share of the load-line error taken each cycle
  localparam real   CURRENT_GAIN = 0.5;  // share of the network's new branch current taken each cycle

  // The pump turns the RF amplitude into vbp so steeply near 0 dBm at slow_cold that a full update
  // each cycle flips between two states, so the amplitude moves by a share too, like the pump's hold cap.
  localparam real   AMPLITUDE_GAIN = 0.3;

  // PARAMETERS
  string names [COUNT];
  real   value [COUNT];
  logic  seen  [COUNT];
  logic  loaded = 1'b0;

  initial begin
    string path, line, name, text, extra;
    int    handle, fields, number, equals, i;
    real   number_value;

    name_table();
    for (i = 0; i < COUNT; i++) seen[i] = 1'b0;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "harvest_model: no +model_params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "harvest_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      line = trim(strip_comment(line));
      if (line.len() == 0) continue;
      equals = -1;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "=" && equals < 0) equals = k;
      if (equals < 1)
        $fatal(1, "harvest_model: %s line %0d is not name = value: %s", path, number, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));
      extra = "";
      fields = $sscanf(text, "%f%s", number_value, extra);
      if (fields != 1 || number_value != number_value || number_value - number_value != 0.0)
        $fatal(1, "harvest_model: %s line %0d gives %s no number: %s", path, number, name, text);
      i = index(name);
      if (i < 0)
        $fatal(1, "harvest_model: %s line %0d names an unknown parameter %s", path, number, name);
      if (seen[i])
        $fatal(1, "harvest_model: %s line %0d repeats %s", path, number, name);
      value[i] = number_value;
      seen[i] = 1'b1;
    end
    $fclose(handle);

    for (i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "harvest_model: %s has no %s", path, names[i]);
    check_values(path);
    loaded = 1'b1;
  end

  task automatic name_table();
    string scalar [SCALARS] = '{
      "frequency_hz", "temp_c", "source_r_ohm",
      "balun_l_h", "balun_c_f", "balun_r_ohm", "shunt_l_h", "shunt_r_ohm",
      "coupled_l_h", "coupled_r_ohm", "coupled_k",
      "mn1_vth_v", "mn1_ron_ohm", "mn2_vth_v", "mn2_ron_ohm",
      "mp1_vth_v", "mp1_ron_ohm", "mp2_vth_v", "mp2_ron_ohm", "ron_vgs_v",
      "drain_c_f", "tuning_c_f", "gate_n_re", "gate_n_im", "gate_p_re", "gate_p_im",
      "gate_g_s", "gate_c_f", "vbn_vdn_step_v", "vbn_vout_step_v",
      "drain_gate_n_re", "drain_gate_n_im", "drain_gate_p_re", "drain_gate_p_im", "drain_g_s",
      "mn1_dibl", "mn2_dibl", "mp1_dibl", "mp2_dibl"};
    for (int i = 0; i < SCALARS; i++) names[i] = scalar[i];
    for (int code = 0; code < CODES; code++) names[TAP_BASE + code] = $sformatf("dac_tap_%0d_v", code);
    for (int i = 0; i < VDN_POINTS; i++)
      for (int j = 0; j < VOUT_POINTS; j++)
        names[VBN_BASE + i * VOUT_POINTS + j] = $sformatf("vbn_%0d_%0d", i, j);
    for (int i = 0; i < RF_POINTS; i++) names[AMPLITUDE_BASE + i] = $sformatf("rf_amplitude_%0d_v", i);
    for (int j = 0; j < RF_VOUTS; j++) names[RF_VOUT_BASE + j] = $sformatf("rf_vout_%0d_v", j);
    for (int i = 0; i < RF_POINTS; i++)
      for (int j = 0; j < RF_VOUTS; j++) begin
        names[VBP_BASE + i * RF_VOUTS + j]     = $sformatf("vbp_%0d_%0d", i, j);
        names[POWER_BASE + i * RF_VOUTS + j]   = $sformatf("detector_w_%0d_%0d", i, j);
        names[INPUT_C_BASE + i * RF_VOUTS + j] = $sformatf("detector_c_%0d_%0d", i, j);
      end
  endtask

  function automatic int index(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic string trim(string line);
    int first, last;
    first = 0;
    last = line.len() - 1;
    while (first <= last && (line[first] == " " || line[first] == "\t")) first++;
    while (last >= first && (line[last] == " " || line[last] == "\t" || line[last] == "\n" || line[last] == "\r")) last--;
    if (last < first) return "";
    return line.substr(first, last);
  endfunction

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // Values the equations divide by must be positive, and the RF grid must rise.
  task automatic check_values(string path);
    int divisors [15] = '{0, 2, 3, 4, 6, 8, 12, 14, 16, 18, 19, 20, 21, 28, 29};
    foreach (divisors[k])
      if (!(value[divisors[k]] > 0.0))
        $fatal(1, "harvest_model: %s gives %s = %g, which must be positive", path, names[divisors[k]], value[divisors[k]]);
    if (value[34] < 0.0)
      $fatal(1, "harvest_model: %s gives drain_g_s = %g, which must not be negative", path, value[34]);
    for (int i = 1; i < RF_POINTS; i++)
      if (!(value[AMPLITUDE_BASE + i] > value[AMPLITUDE_BASE + i - 1]))
        $fatal(1, "harvest_model: %s rf amplitudes must rise", path);
    for (int j = 1; j < RF_VOUTS; j++)
      if (!(value[RF_VOUT_BASE + j] > value[RF_VOUT_BASE + j - 1]))
        $fatal(1, "harvest_model: %s rf vouts must rise", path);
  endtask

  // TABLES
  function automatic real clamp(real x, real low, real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  // vbn from the resistive-summing table, bilinear in vdn and vout.
  function automatic real vbn_at(real vdn, real vout_level);
    real x, y, fx, fy;
    int  i, j;
    x  = clamp(vdn / value[28], 0.0, VDN_POINTS - 1.000001);
    y  = clamp(vout_level / value[29], 0.0, VOUT_POINTS - 1.000001);
    i  = int'($floor(x));
    j  = int'($floor(y));
    fx = x - i;
    fy = y - j;
    return (1.0 - fx) * (1.0 - fy) * value[VBN_BASE + i * VOUT_POINTS + j]
         + fx * (1.0 - fy) * value[VBN_BASE + (i + 1) * VOUT_POINTS + j]
         + (1.0 - fx) * fy * value[VBN_BASE + i * VOUT_POINTS + j + 1]
         + fx * fy * value[VBN_BASE + (i + 1) * VOUT_POINTS + j + 1];
  endfunction

  // One of the RF tables (vbp, detector power, detector capacitance), bilinear in amplitude and vout.
  function automatic real rf_table(int base, real amplitude, real vout_level);
    real a, v, fa, fv;
    int  i, j;
    a = clamp(amplitude, value[AMPLITUDE_BASE], value[AMPLITUDE_BASE + RF_POINTS - 1]);
    v = clamp(vout_level, value[RF_VOUT_BASE], value[RF_VOUT_BASE + RF_VOUTS - 1]);
    i = 0;
    while (i < RF_POINTS - 2 && a > value[AMPLITUDE_BASE + i + 1]) i++;
    j = 0;
    while (j < RF_VOUTS - 2 && v > value[RF_VOUT_BASE + j + 1]) j++;
    fa = (a - value[AMPLITUDE_BASE + i]) / (value[AMPLITUDE_BASE + i + 1] - value[AMPLITUDE_BASE + i]);
    fv = (v - value[RF_VOUT_BASE + j]) / (value[RF_VOUT_BASE + j + 1] - value[RF_VOUT_BASE + j]);
    return (1.0 - fa) * (1.0 - fv) * value[base + i * RF_VOUTS + j]
         + fa * (1.0 - fv) * value[base + (i + 1) * RF_VOUTS + j]
         + (1.0 - fa) * fv * value[base + i * RF_VOUTS + j + 1]
         + fa * fv * value[base + (i + 1) * RF_VOUTS + j + 1];
  endfunction

  // SWITCHES
  // Channel current of a symmetric switch from d to s, in the charge-based form that joins weak and
  // strong inversion: I = K (f(u_s) - f(u_d)) with f(u) = softplus(u)^2 / 2 and u the gate overdrive
  // against each end (NMOS polarity 1, PMOS -1). K pins the small-signal conductance to 1/ron at
  // ron_vgs_v. A linear overdrive alone put the turn-on of the switches 10 times too weak near the
  // threshold, which hid the hard switching at the upper codes.
  // The threshold falls by dibl times the voltage across the channel. Without it a switch that turns
  // on with the drain still near VOUT drew a half to a third of its current, which hid most of the
  // turn-on loss at the upper codes.
  function automatic real channel(real d, real s, real g, real vth, real ron, real dibl, int polarity, real thermal);
    real width, gain, knee, lowered;
    width   = 2.0 * SLOPE_FACTOR * thermal;
    knee    = value[19] - vth;
    gain    = 1.0 / (ron * softplus(knee, width) * sigmoid(knee / width));
    lowered = vth - dibl * (d > s ? d - s : s - d);
    return polarity * gain * (half_square(polarity * (g - s) - lowered, width)
                              - half_square(polarity * (g - d) - lowered, width));
  endfunction

  function automatic real half_square(real u, real width);
    real smooth;
    smooth = softplus(u, width);
    return 0.5 * smooth * smooth;
  endfunction

  function automatic real sigmoid(real x);
    if (x > 40.0) return 1.0;
    if (x < -40.0) return 0.0;
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  function automatic real softplus(real x, real width);
    if (x > 30.0 * width) return x;
    return width * $ln(1.0 + $exp(x / width));
  endfunction

  // BRANCH WAVEFORM
  // One carrier cycle of a branch after Hu et al., A 2.4-GHz CMOS Differential Class-DE Rectifier With
  // Coupled Inductors (Section II-A, eqs. 1, 3, 6 and 7), with real switches in place of ideal ones.
  // The tuning network forces a sinusoidal current im*cos(theta) into the drain node, and the drain
  // capacitance integrates it while the switches conduct by their gate drive. The body networks of
  // the junctions are a resistance in series with that capacitance, sized so the node's conductance
  // at the carrier is drain_g_s, because a conductance to ground would also burn power while a switch
  // holds the drain. The node is stepped by backward Euler with the switch conductances taken at the
  // last voltage. The source current is its mean over each step, because a point sample lags by half
  // a step and reads PCE 0.6 points high at 200 steps.
  task automatic branch_cycle(input real im, input real gate_n_amp, input real gate_n_phase,
                              input real gate_p_amp, input real gate_p_phase,
                              input real vbn, input real vbp, input real vout_level,
                              input real vth_n, input real ron_n, input real dibl_n,
                              input real vth_p, input real ron_p, input real dibl_p,
                              input real thermal, inout real drain, inout real junction,
                              output real out_current, output real fund_re, output real fund_im);
    real h, theta, source, gn, gp, in_n, in_p, cn, cp, step_angle, series;
    h = 1.0 / (value[0] * STEPS);
    series = value[34] / (4.0 * PI * PI * value[0] * value[0] * value[20] * value[20])   // body networks
             + h / value[20];                                                          // capacitor, one step
    step_angle = 2.0 * PI / STEPS;
    out_current = 0.0;
    fund_re = 0.0;
    fund_im = 0.0;
    for (int k = 0; k < STEPS; k++) begin
      theta  = -0.5 * PI + 2.0 * PI * (k + 1) / STEPS;
      source = im * ($sin(theta) - $sin(theta - step_angle)) / step_angle;   // mean over the step
      gn = vbn + gate_n_amp * $cos(theta + gate_n_phase);
      gp = vbp + gate_p_amp * $cos(theta + gate_p_phase);
      in_n = channel(drain, 0.0, gn, vth_n, ron_n, dibl_n, 1, thermal);
      in_p = channel(drain, vout_level, gp, vth_p, ron_p, dibl_p, -1, thermal);
      cn = (drain != 0.0) ? in_n / drain : 1.0 / ron_n;
      cp = (drain != vout_level) ? in_p / (drain - vout_level) : 1.0 / ron_p;
      if (cn < 0.0) cn = 0.0;
      if (cp < 0.0) cp = 0.0;
      drain = (source + cp * vout_level + junction / series) / (cn + cp + 1.0 / series);
      junction = junction + h * (drain - junction) / (series * value[20]);
      in_p  = cp * (drain - vout_level);
      out_current += in_p / STEPS;
      fund_re += 2.0 * drain * $cos(theta) / STEPS;
      fund_im -= 2.0 * drain * $sin(theta) / STEPS;
    end
  endtask

  // COMPLEX ARITHMETIC
  task automatic cmul(input real ar, input real ai, input real br, input real bi, output real cr, output real ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, input real ai, input real br, input real bi, output real cr, output real ci);
    real d;
    d  = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  task automatic cinv(input real ar, input real ai, output real cr, output real ci);
    cdiv(1.0, 0.0, ar, ai, cr, ci);
  endtask

  // FRONT END
  // Source, lattice balun, shunt inductor and the two branches, each loaded at rfp or rfn by its
  // series inductor, tuning capacitor and drain impedance, the gate paths of the other branch and one
  // detector input. Node in is eliminated, leaving a 2 x 2 system in rfp and rfn. The coupled pair
  // carries antiphase currents, so each branch sees L (1 + k).
  task automatic front_end(input real emf, input real zd1_re, input real zd1_im, input real zd2_re, input real zd2_im,
                           input real detector_g, input real detector_c,
                           output real vp_re, output real vp_im, output real vn_re, output real vn_im,
                           output real i1_re, output real i1_im, output real i2_re, output real i2_im,
                           output real source_power);
    real w, yl_re, yl_im, yc_re, yc_im, ysh_re, ysh_im, yb1_re, yb1_im, yb2_re, yb2_im;
    real yside_re, yside_im, yin_re, yin_im, t_re, t_im, u_re, u_im;
    real app_re, app_im, apn_re, apn_im, anp_re, anp_im, ann_re, ann_im;
    real bp_re, bp_im, bn_re, bn_im, det_re, det_im, num_re, num_im, e_re, e_im;
    real vin_re, vin_im;
    w = 2.0 * PI * value[0];

    cinv(value[5], w * value[3], yl_re, yl_im);
    cinv(value[5], -1.0 / (w * value[4]), yc_re, yc_im);
    cinv(value[7], w * value[6], ysh_re, ysh_im);
    cinv(value[9] + zd1_re, w * value[8] * (1.0 + value[10]) - 1.0 / (w * value[21]) + zd1_im, yb1_re, yb1_im);
    cinv(value[9] + zd2_re, w * value[8] * (1.0 + value[10]) - 1.0 / (w * value[21]) + zd2_im, yb2_re, yb2_im);
    yside_re = value[26] + detector_g;
    yside_im = w * (value[27] + detector_c);

    yin_re = 1.0 / value[2] + yl_re + yc_re;
    yin_im = yl_im + yc_im;
    e_re = emf / value[2];
    e_im = 0.0;

    // rfp row
    cmul(yl_re, yl_im, yl_re, yl_im, t_re, t_im);
    cdiv(t_re, t_im, yin_re, yin_im, t_re, t_im);
    app_re = yl_re + yc_re + ysh_re + yb1_re + yside_re - t_re;
    app_im = yl_im + yc_im + ysh_im + yb1_im + yside_im - t_im;
    cmul(yl_re, yl_im, yc_re, yc_im, u_re, u_im);
    cdiv(u_re, u_im, yin_re, yin_im, u_re, u_im);
    apn_re = -ysh_re - u_re;
    apn_im = -ysh_im - u_im;
    cmul(yl_re, yl_im, e_re, e_im, bp_re, bp_im);
    cdiv(bp_re, bp_im, yin_re, yin_im, bp_re, bp_im);

    // rfn row
    anp_re = apn_re;
    anp_im = apn_im;
    cmul(yc_re, yc_im, yc_re, yc_im, t_re, t_im);
    cdiv(t_re, t_im, yin_re, yin_im, t_re, t_im);
    ann_re = yl_re + yc_re + ysh_re + yb2_re + yside_re - t_re;
    ann_im = yl_im + yc_im + ysh_im + yb2_im + yside_im - t_im;
    cmul(yc_re, yc_im, e_re, e_im, bn_re, bn_im);
    cdiv(bn_re, bn_im, yin_re, yin_im, bn_re, bn_im);

    // Cramer's rule
    cmul(app_re, app_im, ann_re, ann_im, det_re, det_im);
    cmul(apn_re, apn_im, anp_re, anp_im, t_re, t_im);
    det_re -= t_re;
    det_im -= t_im;
    cmul(bp_re, bp_im, ann_re, ann_im, num_re, num_im);
    cmul(apn_re, apn_im, bn_re, bn_im, t_re, t_im);
    cdiv(num_re - t_re, num_im - t_im, det_re, det_im, vp_re, vp_im);
    cmul(app_re, app_im, bn_re, bn_im, num_re, num_im);
    cmul(anp_re, anp_im, bp_re, bp_im, t_re, t_im);
    cdiv(num_re - t_re, num_im - t_im, det_re, det_im, vn_re, vn_im);

    // branch currents into lxp and lxn
    cmul(yb1_re, yb1_im, vp_re, vp_im, i1_re, i1_im);
    cmul(yb2_re, yb2_im, vn_re, vn_im, i2_re, i2_im);

    // power taken from the EMF, for the reflection check
    cmul(yl_re, yl_im, vp_re, vp_im, t_re, t_im);
    cmul(yc_re, yc_im, vn_re, vn_im, u_re, u_im);
    cdiv(e_re + t_re + u_re, e_im + t_im + u_im, yin_re, yin_im, vin_re, vin_im);
    source_power = 0.5 * emf * (emf - vin_re) / value[2];
  endtask

  // GATE DRIVE
  // Gate phasors of a branch against its own drain current: the opposite input through the coupling
  // cap, less the drain's pull through the gate-drain capacitance.
  task automatic gate_phasor(input real input_re, input real input_im, input real drain_re, input real drain_im,
                             output real n_re, output real n_im, output real p_re, output real p_im);
    real a_re, a_im, b_re, b_im;
    cmul(input_re, input_im, value[22], value[23], a_re, a_im);
    cmul(drain_re, drain_im, value[30], value[31], b_re, b_im);
    n_re = a_re + b_re;
    n_im = a_im + b_im;
    cmul(input_re, input_im, value[24], value[25], a_re, a_im);
    cmul(drain_re, drain_im, value[32], value[33], b_re, b_im);
    p_re = a_re + b_re;
    p_im = a_im + b_im;
  endtask

  // Gate amplitudes and phases of one branch, from its gate input and branch current phasors.
  task automatic branch_gates(input real input_re, input real input_im, input real current_re,
                              input real current_im, input real drain_re, input real drain_im,
                              output real current, output real amp_n, output real ph_n,
                              output real amp_p, output real ph_p);
    real ratio_re, ratio_im, n_re, n_im, p_re, p_im;
    cdiv(input_re, input_im, current_re, current_im, ratio_re, ratio_im);
    gate_phasor(ratio_re, ratio_im, drain_re, drain_im, n_re, n_im, p_re, p_im);
    current = $sqrt(current_re * current_re + current_im * current_im);
    amp_n   = current * $sqrt(n_re * n_re + n_im * n_im);
    ph_n    = $atan2(n_im, n_re);
    amp_p   = current * $sqrt(p_re * p_re + p_im * p_im);
    ph_p    = $atan2(p_im, p_re);
  endtask

  // STEADY STATE
  // Observed internals of the last solution.
  real alpha_ideal;     // conduction angle of eq. 5 with the branch load 2 RL
  real rf_amplitude;    // rfp and rfn amplitude, V
  real vbn_level, vbp_level;
  real branch_current;  // current amplitude into each drain, A
  real drawn_power;     // power taken from the source, W
  int  cycles_run;      // carrier cycles to the steady state
  int  code;

  task automatic steady_state(input real dbm, input real load, input int dac_code, output real level);
    real available, emf, w, thermal, im1, im2, drain1, drain2, out1, out2, f1_re, f1_im, f2_re, f2_im;
    real zd1_re, zd1_im, zd2_re, zd2_im, vp_re, vp_im, vn_re, vn_im, i1_re, i1_im, i2_re, i2_im;
    real amp_n1, ph_n1, amp_p1, ph_p1, amp_n2, ph_n2, amp_p2, ph_p2;
    real target, previous, detector_g, detector_c, power, new1, new2, junction1, junction2;
    int  settled;

    available = 1e-3 * 10.0 ** (dbm / 10.0);
    emf = $sqrt(8.0 * value[2] * available);
    w = 2.0 * PI * value[0];
    thermal = BOLTZMANN_Q * (value[1] + 273.15);

    // Start from the ideal class-DE branch (eqs. 2, 4 and 5) at 60% efficiency. The phase of the
    // current against the gates then follows from the front end, as Appendix B derives for a load
    // away from the design value (eq. 12).
    alpha_ideal = $acos((2.0 * PI - w * 2.0 * load * value[20]) / (2.0 * PI + w * 2.0 * load * value[20]));
    level = $sqrt(0.6 * available * load);
    im1 = PI * level / (load * (1.0 + $cos(alpha_ideal)));
    im2 = im1;
    drain1 = 0.0;
    drain2 = 0.0;
    junction1 = 0.0;
    junction2 = 0.0;
    rf_amplitude = $sqrt(available * 188.0);   // matched into the balun's 188 ohm
    amp_n1 = value[22] * rf_amplitude;
    amp_p1 = value[24] * rf_amplitude;
    ph_n1  = PI - 0.5 * alpha_ideal;
    ph_p1  = ph_n1;
    amp_n2 = amp_n1;
    amp_p2 = amp_p1;
    ph_n2  = ph_n1;
    ph_p2  = ph_p1;
    previous = level;
    settled = 0;

    for (cycles_run = 0; cycles_run < CYCLES && settled < 5; cycles_run++) begin
      vbn_level = vbn_at(value[TAP_BASE + dac_code], level);
      vbp_level = rf_table(VBP_BASE, rf_amplitude, level);

      branch_cycle(im1, amp_n1, ph_n1, amp_p1, ph_p1, vbn_level, vbp_level, level,
                   value[11], value[12], value[35], value[15], value[16], value[37], thermal,
                   drain1, junction1, out1, f1_re, f1_im);
      branch_cycle(im2, amp_n2, ph_n2, amp_p2, ph_p2, vbn_level, vbp_level, level,
                   value[13], value[14], value[36], value[17], value[18], value[38], thermal,
                   drain2, junction2, out2, f2_re, f2_im);

      // load line
      target = load * (out1 + out2);
      if (target < 0.0) target = 0.0;
      level = level + VOUT_GAIN * (target - level);

      // drain impedance against each branch current, then the front end
      zd1_re = f1_re / im1;
      zd1_im = f1_im / im1;
      zd2_re = f2_re / im2;
      zd2_im = f2_im / im2;
      power = rf_table(POWER_BASE, rf_amplitude, level);
      detector_g = power / (rf_amplitude * rf_amplitude);
      detector_c = rf_table(INPUT_C_BASE, rf_amplitude, level);
      front_end(emf, zd1_re, zd1_im, zd2_re, zd2_im, detector_g, detector_c,
                vp_re, vp_im, vn_re, vn_im, i1_re, i1_im, i2_re, i2_im, drawn_power);
      rf_amplitude = rf_amplitude + AMPLITUDE_GAIN
                     * (0.5 * ($sqrt(vp_re * vp_re + vp_im * vp_im) + $sqrt(vn_re * vn_re + vn_im * vn_im)) - rf_amplitude);

      // Gates of branch 1 follow rfn and those of branch 2 follow rfp, each phased against its
      // own branch current.
      branch_gates(vn_re, vn_im, i1_re, i1_im, zd1_re, zd1_im, new1, amp_n1, ph_n1, amp_p1, ph_p1);
      branch_gates(vp_re, vp_im, i2_re, i2_im, zd2_re, zd2_im, new2, amp_n2, ph_n2, amp_p2, ph_p2);

      im1 = im1 + CURRENT_GAIN * (new1 - im1);
      im2 = im2 + CURRENT_GAIN * (new2 - im2);
      branch_current = 0.5 * (im1 + im2);

      if ((level - previous) < 1e-5 * level && (previous - level) < 1e-5 * level) settled++;
      else settled = 0;
      previous = level;
    end
    if (settled < 5)
      $fatal(1, "harvest_model: no steady state within %0d cycles at %g dBm, %g ohm, code %0d", CYCLES, dbm, load, dac_code);
  endtask

  // OUTPUT
  // A select that is not one-hot (reset, or VDDC absent) leaves the DAC open, which the model does
  // not cover, so it gives zero.
  always @(pin_dbm, rload, sel, loaded) begin
    real level;
    if (loaded && $onehot(sel) && rload > 0.0) begin
      code = 0;
      for (int i = 0; i < CODES; i++) if (sel[i]) code = i;
      steady_state(pin_dbm, rload, code, level);
      vout = level;
      pce  = level * level / (rload * 1e-3 * 10.0 ** (pin_dbm / 10.0));
    end else begin
      vout = 0.0;
      pce  = 0.0;
    end
  end

endmodule
