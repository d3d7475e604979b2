// Self-checking bench of the calibration logic around the real-number model at the parameters of one corner.
`timescale 1ns / 1ps

module harvest_cal_bench;

  localparam int  LOCK_LIMIT = 50;     // cycles from the start edge to done
  localparam int  LOCK_TARGET = 30;    // settled, on each corner's own order at 0, 6 and 10 dBm into 250 ohm
  localparam int  TIMEOUT = 200;
  localparam real PCE_MARGIN = 0.02;   // locked code against the best forced code

  // COMPARATOR
  // Offset sigma from the offset bench on the extracted sense block and comparator, 30 samples at
  // each corner. The input capacitance is two thirds of the oxide capacitance of the 40 by 3 um
  // pfet_01v8_lvt input pair, at 8.3 fF/um2. Both values must follow the comparator netlist.
  localparam real C_GATE = 0.67e-12;

  function automatic real offset_sigma(input string corner);
    if (corner == "typical")   return 1.69e-3;
    if (corner == "slow_cold") return 1.47e-3;
    if (corner == "fast_hot")  return 1.90e-3;
    return -1.0;
  endfunction

  // OPERATING POINTS
  // Every load at 0, 6 and 10 dBm, and 250 ohm between, from the model, which takes most of the run
  // time. The last three points are the transistors' own PCE at 0, 6 and 10 dBm into 250 ohm.
  localparam int MODEL_POINTS = 11;
  localparam int POINTS = 14;
  localparam int OFFSETS = 5;

  real point_power [POINTS] = '{0.0, 0.0, 0.0, 3.0, 6.0, 6.0, 6.0, 8.0, 10.0, 10.0, 10.0, 0.0, 6.0, 10.0};  // dBm
  real point_load [POINTS] = '{100.0, 250.0, 450.0, 250.0, 100.0, 250.0, 450.0, 250.0, 100.0, 250.0, 450.0,
                               250.0, 250.0, 250.0};
  real offset_steps [OFFSETS] = '{-3.0, -1.5, 0.0, 1.5, 3.0};  // in sigma

  localparam int LOW_250 = 1;
  localparam int LOW_450 = 2;
  localparam int MAIN = 5;
  localparam int HIGH_250 = 9;
  localparam int HIGH_450 = 10;
  localparam int MEASURED = 11;

  // MEASURED ORDERS
  // PCE (%) at codes 0 to 7 on the whole extracted core, each code forced in turn for 250 ns from
  // 520 ns (make forced-codes), at 0, 6 and 10 dBm into 250 ohm. Rows are typical, slow_cold and
  // fast_hot. At 0 dBm slow_cold the codes were read on the bias tail, which is still open.
  real measured_table [3][3][8] = '{
    '{'{37.19, 38.29, 38.68, 38.62, 37.87, 36.38, 34.01, 30.12},
      '{58.72, 59.17, 59.40, 59.37, 59.03, 58.35, 57.17, 55.30},
      '{64.56, 64.52, 64.45, 64.35, 64.18, 63.92, 63.52, 62.82}},  // typical
    '{'{19.71, 21.57, 22.73, 23.54, 24.00, 23.93, 23.24, 21.72},
      '{58.23, 58.83, 59.12, 59.09, 58.81, 58.12, 56.95, 55.11},
      '{64.75, 64.91, 65.02, 65.05, 64.95, 64.68, 64.20, 63.37}},  // slow_cold
    '{'{40.01, 40.86, 41.15, 40.79, 39.61, 37.48, 34.11, 28.96},
      '{56.99, 57.36, 57.52, 57.39, 56.92, 56.06, 54.67, 52.51},
      '{61.70, 61.58, 61.45, 61.28, 61.06, 60.80, 60.40, 59.76}}  // fast_hot
  };

  function automatic real measured_pce(input string corner, input int power, input int code);
    int index;
    index = corner == "typical" ? 0 : corner == "slow_cold" ? 1 : corner == "fast_hot" ? 2 : -1;
    if (index < 0) return -1.0;
    return measured_table[index][power][code];
  endfunction

  // SENSE BLOCK
  // Values of the sense block's netlist, with the strays of its extraction.
  localparam real R_TOP = 20e3;
  localparam real R_BOTTOM = 20.5e3;        // 20 kOhm and the en switch
  localparam real C_HOLD = 2.19e-12;        // four units of XCH and the wiring across them
  localparam real C_HELD_STRAY = 45e-15;    // switch junctions and bottom plate
  localparam real C_VDH_STRAY = 50e-15;     // divider poly and top-plate wiring
  localparam real VREF = 0.3;
  localparam real BIAS_TAU = 60.0;          // ns, gate bias after a code step (budget)
  localparam real DECIDE_NS = 10.0;

  localparam real C_GROUP = C_HELD_STRAY + C_GATE;
  localparam real C_NODE = C_HOLD + C_HELD_STRAY;

  // RISING START
  // The design review's start during power-up, with VOUT/2 still rising by 24 mV a trial at 0 dBm,
  // decaying with a 0.5 us time constant. The deficit is the same share of VOUT at every power.
  localparam real RISE_SHARE = 0.25;
  localparam real RISE_TAU = 500.0;         // ns

  // VOUT TAIL
  // The slow bias node at 0 dBm slow_cold leaves VOUT short of its settled value at the start edge
  // and settles with one time constant. Other tails can be given as +tail_mv=MV (of VOUT, half of
  // it on VOUT/2) and +tail_ns=NS.
  real tail_vout = 28e-3;                   // V
  real tail_tau = 1300.0;                   // ns

  typedef enum {SETTLED, RISING, TAIL} start_t;

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       force_code = 1'b0;
  logic [2:0] code_in = 3'd0;
  logic [7:0] sel;
  logic       en, sample, swap, strobe, busy, done;

  harvest_cal dut (
    .clk, .rst_n, .start, .cmp, .\force (force_code), .code_in,
    .sel, .en, .sample, .swap, .strobe, .busy, .done
  );

  // Only the staircase moves the model's inputs, because every change starts a solution.
  real        pin_dbm = 6.0;
  real        rload = 250.0;
  real        model_pin_dbm = 6.0;
  real        model_rload = 250.0;
  logic [7:0] model_sel = 8'b0000_1000;
  real        model_vout, model_pce;

  harvest_model model (.pin_dbm(model_pin_dbm), .rload(model_rload), .sel(model_sel), .vout(model_vout),
                       .pce(model_pce));

  always #50 clk = ~clk;

  // MODEL TABLE
  // The model solves the steady state over many carrier cycles a call, so it is called once for
  // each code at each point, through the logic's own force override, and the searches read the table.
  real settled_vout [POINTS][8];
  real settled_pce [POINTS][8];
  int  point = 0;

  task automatic go_to(input int at);
    point = at;
    pin_dbm = point_power[at];
    rload = point_load[at];
  endtask

  function automatic int best_code(input int at);
    int best;
    best = 0;
    for (int k = 1; k < 8; k++) if (settled_pce[at][k] > settled_pce[at][best]) best = k;
    return best;
  endfunction

  function automatic int sel_code();
    for (int k = 0; k < 8; k++) if (sel[k]) return k;
    return -1;
  endfunction

  // CHECK BOOKKEEPING
  string corner;
  real   sigma;
  int    cases = 0;
  int    checks = 0;
  int    failures = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s, %s: %s", corner, case_name, what);
    end
  endtask

  // RF AND SENSE
  real     offset = 0.0;
  start_t  start_kind = SETTLED;
  realtime rise_from = 0.0;
  real     vout_node = 0.0;
  real     vdh = 0.0;
  real     v_held = VREF;
  real     v_matched = VREF;

  function automatic real vout_target();
    int  code;
    real level;
    code = sel_code();
    if (code < 0) return 0.0;
    level = settled_vout[point][code];
    case (start_kind)
      RISING:  level = level * (1.0 - RISE_SHARE * $exp(-($realtime - rise_from) / RISE_TAU));
      TAIL:    level = level - tail_vout * $exp(-($realtime - rise_from) / tail_tau);
      default: ;
    endcase
    return level;
  endfunction

  // One nanosecond step: VOUT follows the code with the bias time constant, and vdh follows the
  // divider into the hold cap, which floats with the comparator input in series unless sampling.
  task automatic sense_step();
    real drive, resistance, load, next_vdh;
    vout_node = vout_node + (vout_target() - vout_node) * (1.0 - $exp(-1.0 / BIAS_TAU));
    drive = en ? vout_node * R_BOTTOM / (R_TOP + R_BOTTOM) : vout_node;
    resistance = en ? R_TOP * R_BOTTOM / (R_TOP + R_BOTTOM) : R_TOP;
    load = sample ? C_VDH_STRAY + C_HOLD : C_VDH_STRAY + C_HOLD * C_GROUP / (C_HOLD + C_GROUP);
    next_vdh = vdh + (drive - vdh) * (1.0 - $exp(-1e-9 / (resistance * load)));
    if (sample) begin
      v_held = VREF;
      v_matched = VREF;
    end else begin
      v_held = v_held + (next_vdh - vdh) * C_HOLD / (C_HOLD + C_GROUP);
      if (!en) begin
        v_held = VREF;
        v_matched = VREF;
      end
    end
    vdh = next_vdh;
  endtask

  // The steps fall half way between nanoseconds, so they never race the clock edges.
  initial begin
    #0.5;
    forever #1 sense_step();
  end

  // Resetting the held node kicks vdh through the hold cap, which then recovers through the divider.
  always @(posedge sample) begin
    vdh = vdh + (VREF - v_held) * C_HOLD / (C_HOLD + C_VDH_STRAY);
    v_held = VREF;
    v_matched = VREF;
  end

  // Each swap edge trades the two comparator inputs between the held and matched nodes.
  always @(swap) if (!sample && $realtime > 0) begin
    real held_before;
    held_before = v_held;
    v_held = (C_NODE * v_held + C_GATE * v_matched) / (C_NODE + C_GATE);
    v_matched = (C_NODE * v_matched + C_GATE * held_before) / (C_NODE + C_GATE);
  end

  // COMPARATOR
  always @(posedge strobe) begin
    real difference;
    difference = swap ? v_matched - v_held : v_held - v_matched;
    cmp <= #(DECIDE_NS) difference + offset > 0.0;
  end

  // MONITORS
  int select_errors = 0;

  always @(sel) #0.001 if (rst_n === 1'b1 && !$onehot(sel)) select_errors++;

  // SEQUENCES
  task automatic reset_logic();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    force_code = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic settle(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic start_edge();
    if (start) begin
      @(posedge clk) #10 start = 1'b0;
      settle(4);
    end
    @(posedge clk) #10 start = 1'b1;
    rise_from = $realtime;
  endtask

  // Cycles count clock edges from the start edge to the one that raises done.
  task automatic wait_done(output int cycles, output bit locked);
    bit seen_busy;
    seen_busy = 0;
    cycles = 0;
    locked = 0;
    while (!locked && cycles < TIMEOUT) begin
      @(posedge clk);
      #1 cycles++;
      if (busy) seen_busy = 1;
      if (done && seen_busy) locked = 1;
    end
  endtask

  // Forced staircase at one point: each code through the override, its VOUT and PCE from the model.
  task automatic staircase(input int at);
    go_to(at);
    case_name = $sformatf("staircase at %0.0f dBm, %0.0f ohm", pin_dbm, rload);
    force_code = 1'b1;
    for (int k = 0; k < 8; k++) begin
      @(negedge clk) code_in = k;
      #1 check(sel === 8'b1 << k, $sformatf("forced code %0d gives select %b", k, sel));
      model_pin_dbm = pin_dbm;
      model_rload = rload;
      model_sel = sel;
      #1 settled_vout[at][k] = model_vout;
      settled_pce[at][k] = model_pce;
      check(model_pce > 0.0 && model_pce < 1.0, $sformatf("model PCE %g at code %0d", model_pce, k));
    end
    @(negedge clk) force_code = 1'b0;
  endtask

  // Judges a finished search against the best forced code at the present point.
  task automatic judge(input int cycles, input bit locked, input int limit = LOCK_LIMIT);
    int  code, best;
    real shortfall;
    best = best_code(point);
    code = sel_code();
    cases++;
    check(locked, "no lock");
    check(cycles <= limit, $sformatf("lock took %0d cycles against %0d", cycles, limit));
    check(code >= 0, $sformatf("select %b after lock", sel));
    if (code < 0) code = 0;
    shortfall = 100.0 * (settled_pce[point][best] - settled_pce[point][code]);
    check(shortfall <= 100.0 * PCE_MARGIN,
          $sformatf("code %0d is %.2f points short of code %0d", code, shortfall, best));
    $display("case %s, %s: code %0d (%.1f%%), best %0d (%.1f%%), %0d cycles", corner, case_name, code,
             100.0 * settled_pce[point][code], best, 100.0 * settled_pce[point][best], cycles);
  endtask

  task automatic search(input int at, input real offset_in_sigma, input start_t kind, input string label,
                        input int limit = LOCK_LIMIT);
    int cycles;
    bit locked;
    go_to(at);
    offset = offset_in_sigma * sigma;
    case_name = $sformatf("%s at %0.0f dBm, %0.0f ohm, offset %+.1f sigma", label, pin_dbm, rload,
                          offset_in_sigma);
    reset_logic();
    settle(10);
    start_edge();
    start_kind = kind;
    if (kind != SETTLED) vout_node = vout_target();
    wait_done(cycles, locked);
    judge(cycles, locked, limit);
    start_kind = SETTLED;
  endtask

  // Settled searches without offset, on each corner's own order at the points of the measured optima.
  function automatic int lock_limit(input int at, input real offset_in_sigma);
    if (offset_in_sigma == 0.0 && (at == LOW_250 || at == MAIN || at == HIGH_250 || at >= MEASURED))
      return LOCK_TARGET;
    return LOCK_LIMIT;
  endfunction

  // FORCE IN EVERY STATE
  // Force is raised for one cycle in each state of a search and after the lock. The select must
  // follow code_in at once and return to the search's own code when force drops.
  task automatic force_in_every_state(input int at);
    int target, code, cycles;
    go_to(at);
    offset = 0.0;
    for (target = 0; target < 10; target++) begin
      case_name = $sformatf("force in state %0d at %0.0f dBm, %0.0f ohm", target, pin_dbm, rload);
      reset_logic();
      settle(10);
      if (target != 0) start_edge();
      cycles = 0;
      while (int'(dut.state) != target && cycles < TIMEOUT) begin
        @(posedge clk);
        #1 cycles++;
      end
      check(int'(dut.state) == target, "state never reached");
      code = (dut.code + 4) % 8;
      #10 code_in = code;
      force_code = 1'b1;
      #1 check(sel === 8'b1 << code, $sformatf("select %b with code %0d forced", sel, code));
      @(posedge clk) #1 check(sel === 8'b1 << code, $sformatf("select %b a cycle into force", sel));
      #10 force_code = 1'b0;
      #1 check(sel === 8'b1 << dut.code, $sformatf("select %b after force, code %0d", sel, dut.code));
      cases++;
      $display("case %s, %s: select followed force", corner, case_name);
    end
  endtask

  // SECOND START
  // A new start edge after a lock relocks at a new operating point, and an edge during a search
  // restarts it. Neither is preceded by a reset.
  task automatic second_start(input int first, input int second);
    int cycles;
    bit locked;
    offset = 0.0;
    go_to(first);
    reset_logic();
    settle(10);
    start_edge();
    wait_done(cycles, locked);
    go_to(second);
    case_name = $sformatf("second start, %0.0f dBm, %0.0f ohm after a lock at %0.0f dBm, %0.0f ohm",
                          pin_dbm, rload, point_power[first], point_load[first]);
    settle(10);
    start_edge();
    wait_done(cycles, locked);
    judge(cycles, locked);

    case_name = $sformatf("start again during a search at %0.0f dBm, %0.0f ohm", pin_dbm, rload);
    reset_logic();
    settle(10);
    start_edge();
    settle(20);
    start_edge();
    wait_done(cycles, locked);
    judge(cycles, locked);
  endtask

  // CASES
  initial begin
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "no +corner=NAME");
    sigma = offset_sigma(corner);
    if (sigma <= 0.0) $fatal(1, "no offset sigma for corner %s", corner);
    if ($value$plusargs("tail_mv=%f", tail_vout)) tail_vout = 1e-3 * tail_vout;
    void'($value$plusargs("tail_ns=%f", tail_tau));
    $display("corner %s, offset sigma %.2f mV, VOUT tail %.1f mV over %.0f ns", corner, 1e3 * sigma,
             1e3 * tail_vout, tail_tau);

    reset_logic();
    settle(4);
    for (int at = 0; at < MODEL_POINTS; at++) staircase(at);
    for (int at = MEASURED; at < POINTS; at++)
      for (int k = 0; k < 8; k++) begin
        settled_pce[at][k] = 1e-2 * measured_pce(corner, at - MEASURED, k);
        settled_vout[at][k] = $sqrt(settled_pce[at][k] * 1e-3 * 10.0 ** (point_power[at] / 10.0) * point_load[at]);
        case_name = $sformatf("measured order at %0.0f dBm", point_power[at]);
        check(settled_pce[at][k] > 0.0, $sformatf("measured PCE at code %0d", k));
      end
    for (int at = 0; at < POINTS; at++) begin
      string row;
      row = "";
      for (int k = 0; k < 8; k++) row = {row, $sformatf(" %.1f", 100.0 * settled_pce[at][k])};
      $display("point %0.0f dBm, %0.0f ohm: best code %0d, PCE from code 0 to 7 (%%)%s", point_power[at],
               point_load[at], best_code(at), row);
    end

    for (int at = 0; at < POINTS; at++)
      for (int k = 0; k < OFFSETS; k++)
        search(at, offset_steps[k], SETTLED, "search", lock_limit(at, offset_steps[k]));

    for (int k = 0; k < OFFSETS; k += 2) begin
      search(LOW_250, offset_steps[k], RISING, "rising start");
      search(MAIN, offset_steps[k], RISING, "rising start");
    end

    for (int k = 0; k < OFFSETS; k++)
      search(LOW_250, offset_steps[k], TAIL, "VOUT tail");

    force_in_every_state(MAIN);
    second_start(MAIN, LOW_450);
    second_start(MAIN, HIGH_450);

    case_name = "whole run";
    check(select_errors == 0, $sformatf("select not one-hot %0d times", select_errors));

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
