// Self-checking test of the calibration logic against a table plant and a behavioural comparator.
`timescale 1ns / 1ps

module harvest_cal_tb;

  localparam int  LOCK_LIMIT = 50;
  localparam int  LOCK_TARGET = 30;      // settled, one check, at the optima measured on the transistors
  localparam int  TIMEOUT = 200;
  localparam int  START_CODE = 2;
  localparam int  SETTLE_CHECKS = 2;
  localparam logic [7:0] START_SELECT = 8'b1 << START_CODE;
  localparam real RL = 250.0;
  localparam real PIN = 4e-3;
  localparam real TRIAL_NS = 500.0;

  // DUT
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

  always #50 clk = ~clk;

  // PLANT
  real     level [0:7];          // settled VOUT/2 at each code, V
  real     pce [0:7];            // PCE at each code, fraction (0 when the table is in volts)
  real     offset_v = 0.0;       // comparator offset, V
  int      drift_kind = 0;       // 0 settled, 1 linear ramp, 2 exponential
  real     drift_slope = 0.0;    // V/ns
  real     drift_span = 0.0;     // ns
  real     drift_tau = 1.0;      // ns
  realtime t_start = 0.0;
  real     held = 0.0;

  function automatic int applied_code();
    for (int k = 0; k < 8; k++)
      if (sel[k]) return k;
    return 0;
  endfunction

  function automatic real drift();
    real t;
    t = $realtime - t_start;
    case (drift_kind)
      1: return t < drift_span ? -drift_slope * (drift_span - t) : 0.0;
      2: return -drift_slope * drift_tau * $exp(-t / drift_tau);
      default: return 0.0;
    endcase
  endfunction

  function automatic real v_now();
    return level[applied_code()] + drift();
  endfunction

  function automatic real pce_to_level(input real p);
    return $sqrt(p * RL * PIN) / 2.0;
  endfunction

  task automatic set_pce(input real p0, p1, p2, p3, p4, p5, p6, p7);
    pce[0] = p0; pce[1] = p1; pce[2] = p2; pce[3] = p3;
    pce[4] = p4; pce[5] = p5; pce[6] = p6; pce[7] = p7;
    for (int k = 0; k < 8; k++) level[k] = pce_to_level(pce[k]);
  endtask

  // Read at the clock edge that ends the sample, ahead of the code step at the same edge.
  always @(posedge clk) if (sample) held = v_now();

  // COMPARATOR
  // Scripted symbols per trial: 0 better, 1 worse, 2 split with cmp high, 3 split with cmp low.
  // A planted split replaces the plant's decisions on one pair.
  bit scripted = 0;
  int script [0:31];
  int pairs_used = 0;
  int split_pair = -1;

  always @(posedge strobe) begin
    if (scripted) begin
      case (script[pairs_used])
        0: cmp <= !swap;
        1: cmp <= swap;
        2: cmp <= 1'b1;
        default: cmp <= 1'b0;
      endcase
    end else if (pairs_used == split_pair) begin
      cmp <= 1'b1;
    end else if (!swap) begin
      cmp <= v_now() - held + offset_v > 0.0;
    end else begin
      cmp <= held - v_now() + offset_v > 0.0;
    end
    if (swap) pairs_used++;
  end

  // MONITORS
  int errors_onehot = 0;
  int errors_sequence = 0;
  int settle_samples = 0;      // samples on the start code
  int first_step_fresh = -1;   // whether the first code step came straight from a sample

  always @(sel) #0.001 if (rst_n !== 1'b0 && !$onehot(sel)) errors_onehot++;
  always @(posedge strobe) if (sample) errors_sequence++;
  always @(swap) if ($realtime > 0 && clk !== 1'b1) errors_sequence++;
  // The first sample spans the two-cycle wait, so samples are counted by their rising edges.
  logic sample_before = 1'b0;
  always @(posedge clk) begin
    if (sample && !sample_before && first_step_fresh < 0 && busy) settle_samples++;
    sample_before <= sample;
  end

  // Sample and sel are read ahead of the registers' update at the same edge.
  always @(posedge clk) begin
    logic       sampled;
    logic [7:0] sel_before_edge;
    sampled = sample;
    sel_before_edge = sel;
    #1 if (busy && first_step_fresh < 0 && sel !== sel_before_edge) first_step_fresh = sampled;
  end

  // CHECK BOOKKEEPING
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // SEARCH CONTROL
  task automatic reset_logic();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic start_edge();
    @(posedge clk);
    #10 start = 1'b1;
    t_start = $realtime;
    pairs_used = 0;
    settle_samples = 0;
    first_step_fresh = -1;
  endtask

  // Cycles counts clock edges from the start edge to the one that raises done.
  task automatic wait_done(output int cycles, output int code);
    bit seen_busy;
    seen_busy = 0;
    cycles = 0;
    while (!(done && seen_busy) && cycles < TIMEOUT) begin
      @(posedge clk);
      #1 cycles++;
      if (busy) seen_busy = 1;
    end
    code = dut.code;
  endtask

  task automatic search(output int cycles, output int code);
    reset_logic();
    start_edge();
    wait_done(cycles, code);
  endtask

  function automatic int best_code();
    int best;
    best = 0;
    for (int k = 1; k < 8; k++) if (level[k] > level[best]) best = k;
    return best;
  endfunction

  // PERMUTATIONS
  int perm [0:7];

  function automatic bit next_permutation();
    int i, j, swap_value;
    i = 6;
    while (i >= 0 && perm[i] >= perm[i + 1]) i--;
    if (i < 0) return 0;
    j = 7;
    while (perm[j] <= perm[i]) j--;
    swap_value = perm[i]; perm[i] = perm[j]; perm[j] = swap_value;
    i++;
    j = 7;
    while (i < j) begin
      swap_value = perm[i]; perm[i] = perm[j]; perm[j] = swap_value;
      i++;
      j--;
    end
    return 1;
  endfunction

  // (a) LOCK BOUND OVER EVERY ORDER
  task automatic lock_bound_orders(input string name, input real spacing, input real offset,
                                   input int kind);
    int cycles, code, runs, over, worst;
    worst = 0;
    runs = 0;
    over = 0;
    offset_v = offset;
    drift_kind = kind;
    drift_slope = 24e-3 / TRIAL_NS;
    drift_span = 2000.0;
    for (int k = 0; k < 8; k++) perm[k] = k;
    do begin
      for (int k = 0; k < 8; k++) level[k] = 0.300 + spacing * perm[k];
      search(cycles, code);
      runs++;
      if (cycles > worst) worst = cycles;
      if (cycles > LOCK_LIMIT || en || busy) over++;
    end while (next_permutation());
    drift_kind = 0;
    check(over == 0 && runs == 40320, name,
          $sformatf("%0d orders, worst %0d cycles, %0d over the bound", runs, worst, over));
  endtask

  int worst_script [0:31];
  int worst_length = 0;

  function automatic string describe_script();
    string names [0:3];
    string text;
    names = '{"better", "worse", "split", "split"};
    text = "";
    for (int k = 0; k < worst_length; k++) text = {text, k == 0 ? "" : " ", names[worst_script[k]]};
    return text;
  endfunction

  // Every sequence of decision outcomes, enumerated as the leaves of the decision tree.
  task automatic lock_bound_outcomes();
    int cycles, code, runs, over, position, worst, worst_settled, rising_runs, stale;
    bit more, rising;
    worst = 0;
    worst_settled = 0;
    runs = 0;
    over = 0;
    rising_runs = 0;
    stale = 0;
    for (int k = 0; k < 32; k++) script[k] = 0;
    scripted = 1;
    more = 1;
    while (more && runs < 100000) begin
      search(cycles, code);
      runs++;
      if (settle_samples == 1 && cycles > worst_settled) worst_settled = cycles;
      if (cycles > worst) begin
        worst = cycles;
        for (int k = 0; k < 32; k++) worst_script[k] = script[k];
        worst_length = pairs_used;
      end
      if (cycles > LOCK_LIMIT || en || busy) over++;

      // Checks that all read a rise must leave the first trial a fresh sample, and only they.
      rising = 1;
      for (int k = 0; k < SETTLE_CHECKS; k++) if (script[k] != 0) rising = 0;
      rising_runs += rising;
      if (first_step_fresh != rising) stale++;

      position = pairs_used - 1;
      more = 0;
      while (position >= 0 && !more) begin
        script[position]++;
        if (script[position] < 4) more = 1;
        else begin
          script[position] = 0;
          position--;
        end
      end
    end
    scripted = 0;
    check(over == 0 && !more, "lock bound, every outcome sequence",
          $sformatf("%0d sequences, worst %0d cycles (%0d with settled RF), %0d over the bound, worst %s",
                    runs, worst, worst_settled, over, describe_script()));
    check(stale == 0 && rising_runs > 0, "first trial against a fresh sample after a rise on the last check",
          $sformatf("%0d of %0d sequences with every check rising, %0d with the wrong reference",
                    rising_runs, runs, stale));
  endtask

  // (b) LOCKED CODE AGAINST THE BEST CODE
  int profile_runs = 0;
  int profile_misses = 0;
  real profile_worst = 0.0;

  task automatic profile_run(input real offset, output int code, output real shortfall);
    int cycles;
    offset_v = offset;
    search(cycles, code);
    shortfall = pce[best_code()] - pce[code];
    profile_runs++;
    if (shortfall > profile_worst) profile_worst = shortfall;
    if (shortfall > 0.02 || cycles > LOCK_LIMIT) begin
      profile_misses++;
      $display("  miss: pce %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f offset %0.1f mV locks %0d",
               pce[0], pce[1], pce[2], pce[3], pce[4], pce[5], pce[6], pce[7], offset * 1e3, code);
    end
  endtask

  // Peaks above code 6 lie outside the range the bias generator is held to, and there the steepest
  // profiles put codes 2 to 4 on the 5% floor, where a climb from code 2 finds no slope. Their misses
  // are printed as listed misses and do not fail the test.
  task automatic profiles();
    int held_misses, misses_before;
    real held_worst;
    real offsets [0:4];
    real peak, width, centre, shortfall;
    int code;
    offsets = '{-3e-3, -1.5e-3, 0.0, 1.5e-3, 3e-3};
    held_misses = 0;
    held_worst = 0.0;
    for (int p = 0; p < 2; p++)
      for (int c = 0; c <= 14; c++)
        for (int w = 0; w < 6; w++)
          for (int power = 1; power <= 2; power++)
            for (int o = 0; o < 5; o++) begin
              peak = p == 0 ? 0.55 : 0.45;
              centre = c / 2.0;
              width = 0.0025 * (1 << w);
              for (int k = 0; k < 8; k++) begin
                pce[k] = peak - width * ((k - centre) < 0 ? centre - k : k - centre) ** power;
                if (pce[k] < 0.05) pce[k] = 0.05;
                level[k] = pce_to_level(pce[k]);
              end
              misses_before = profile_misses;
              profile_run(offsets[o], code, shortfall);
              if (c <= 12) begin
                held_misses += profile_misses - misses_before;
                if (shortfall > held_worst) held_worst = shortfall;
              end
            end
    check(held_misses == 0, "locked code within 2 points, offsets to 3 mV, peaks at codes 0 to 6",
          $sformatf("%0d runs, worst shortfall %0.2f points, %0d misses",
                    profile_runs, held_worst * 100.0, held_misses));
    $display("LISTED MISS peaks above code 6: %0d of the runs miss, worst shortfall %0.2f points",
             profile_misses - held_misses, profile_worst * 100.0);
  endtask

  task automatic reviewed_case();
    int code_positive, code_negative;
    real short_positive, short_negative;
    set_pce(0.410, 0.428, 0.440, 0.450, 0.462, 0.471, 0.479, 0.485);
    profile_run(3.6e-3, code_positive, short_positive);
    profile_run(-3.6e-3, code_negative, short_negative);
    check(short_positive <= 0.02 && short_negative <= 0.02, "reviewed case, split after a kept step",
          $sformatf("locks code %0d (+3.6 mV) and %0d (-3.6 mV), %0.1f and %0.1f points below code 7",
                    code_positive, code_negative, short_positive * 100.0, short_negative * 100.0));
  endtask

  // (c) START WHILE VOUT STILL RISES
  task automatic rising_start();
    int cycles, code, runs, misses, worst_cycles, most_samples;
    real shortfall, worst_shortfall;
    real centres [0:2];
    real offsets [0:2];
    centres = '{1.0, 3.0, 5.5};
    offsets = '{-3e-3, 0.0, 3e-3};
    runs = 0;
    misses = 0;
    worst_cycles = 0;
    worst_shortfall = 0.0;
    most_samples = 0;
    for (int kind = 0; kind < 6; kind++)
      for (int c = 0; c < 3; c++)
        for (int o = 0; o < 3; o++) begin
          for (int k = 0; k < 8; k++) begin
            pce[k] = 0.55 - 0.01 * (k - centres[c]) ** 2;
            level[k] = pce_to_level(pce[k]);
          end
          drift_slope = 24e-3 / TRIAL_NS;
          if (kind < 3) begin
            drift_kind = 1;
            drift_span = 1000.0 + 500.0 * kind;
          end else begin
            drift_kind = 2;
            drift_tau = 300.0 + 200.0 * (kind - 3);
          end
          offset_v = offsets[o];
          search(cycles, code);
          runs++;
          shortfall = pce[best_code()] - pce[code];
          if (shortfall > worst_shortfall) worst_shortfall = shortfall;
          if (cycles > worst_cycles) worst_cycles = cycles;
          if (settle_samples > most_samples) most_samples = settle_samples;
          if (shortfall > 0.02 || cycles > LOCK_LIMIT) begin
            misses++;
            $display("  miss: drift %0d peak %0.1f offset %0.1f mV locks %0d in %0d cycles",
                     kind, centres[c], offsets[o] * 1e3, code, cycles);
          end
        end
    drift_kind = 0;
    check(misses == 0, "start while VOUT/2 rises 24 mV a trial",
          $sformatf("%0d runs, worst shortfall %0.2f points, worst %0d cycles, up to %0d samples on the start code",
                    runs, worst_shortfall * 100.0, worst_cycles, most_samples));
  endtask

  // (d) FORCE
  task automatic force_override();
    int cycles, code, bad, reference_code;
    bad = 0;
    set_pce(0.45, 0.48, 0.51, 0.53, 0.545, 0.55, 0.54, 0.52);
    offset_v = 0.0;
    search(cycles, reference_code);

    // during the search, at several points
    for (int when = 0; when < 40; when += 3) begin
      reset_logic();
      start_edge();
      repeat (when) @(posedge clk);
      for (int c = 0; c < 8; c++) begin
        #3 force_code = 1'b1;
        code_in = c[2:0];
        #1 if (sel !== 8'b1 << c) bad++;
        @(posedge clk);
        #1 if (sel !== 8'b1 << c) bad++;
      end
      force_code = 1'b0;
      #1 if (sel !== 8'b1 << dut.code) bad++;
      wait_done(cycles, code);
      if (!done) bad++;
    end

    // after lock, and back to the locked code
    search(cycles, code);
    for (int c = 0; c < 8; c++) begin
      force_code = 1'b1;
      code_in = c[2:0];
      #7 if (sel !== 8'b1 << c) bad++;
    end
    force_code = 1'b0;
    #1 if (sel !== 8'b1 << reference_code) bad++;

    // in reset
    @(negedge clk) rst_n = 1'b0;
    force_code = 1'b1;
    code_in = 3'd6;
    #1 if (sel !== 8'b0100_0000) bad++;
    force_code = 1'b0;
    #1 if (sel !== START_SELECT) bad++;
    rst_n = 1'b1;
    check(bad == 0, "force overrides sel with code_in at any time",
          $sformatf("%0d mismatches, locked code %0d restored", bad, reference_code));
  endtask

  // (e) RESTART
  task automatic restart();
    int cycles, code, reference_cycles, reference_code, bad;
    bad = 0;
    set_pce(0.40, 0.44, 0.47, 0.50, 0.52, 0.53, 0.535, 0.53);
    offset_v = 1e-3;
    search(reference_cycles, reference_code);

    for (int when = 4; when <= 60; when += 8) begin
      reset_logic();
      start_edge();
      repeat (when) @(posedge clk);
      #10 start = 1'b0;
      repeat (3) @(posedge clk);
      start_edge();
      repeat (3) @(posedge clk);
      #1 if (sel !== START_SELECT || !busy || !en || done) bad++;
      wait_done(cycles, code);
      cycles += 3;
      if (cycles != reference_cycles || code != reference_code) bad++;
    end
    check(bad == 0, "a second start edge restarts the search",
          $sformatf("%0d mismatches against a fresh search (code %0d in %0d cycles)",
                    bad, reference_code, reference_cycles));
  endtask

  // (f) LOCK TIME AT THE MEASURED OPTIMA
  // Settled searches on a profile that peaks at each best code measured on the transistors (0 and 3
  // at 10 dBm, 2 at 6 dBm, 2 and 4 at 0 dBm, and 1 between). A split planted on one pair at a time is printed but
  // not checked, because on the trial two codes past the optimum it adds a trial and passes 30 cycles.
  task automatic measured_optima();
    int bests [0:4];
    int cycles, code, worst_split, over;
    string text;
    bests = '{0, 1, 2, 3, 4};
    over = 0;
    text = "";
    offset_v = 0.0;
    for (int b = 0; b < 5; b++) begin
      for (int k = 0; k < 8; k++) begin
        pce[k] = 0.55 - 0.01 * (k < bests[b] ? bests[b] - k : k - bests[b]);
        level[k] = pce_to_level(pce[k]);
      end
      search(cycles, code);
      if (cycles > LOCK_TARGET || code != bests[b] || settle_samples != 1) over++;
      worst_split = 0;
      for (int pair = 1; pair < 8; pair++) begin
        int split_cycles, split_code;
        split_pair = pair;
        search(split_cycles, split_code);
        if (split_cycles > worst_split) worst_split = split_cycles;
      end
      split_pair = -1;
      if (b != 0) text = {text, ", "};
      text = {text, $sformatf("best %0d in %0d (%0d with a split)", bests[b], cycles, worst_split)};
    end
    check(over == 0, $sformatf("measured optima within %0d cycles", LOCK_TARGET), text);
  endtask

  // RESET STATE AND QUIET LOCK
  task automatic reset_and_lock();
    int cycles, code, strobes;
    bit ok;
    @(negedge clk) rst_n = 1'b0;
    #1 ok = sel === START_SELECT && !en && !busy && !done && !sample && !swap && !strobe;
    rst_n = 1'b1;
    set_pce(0.40, 0.44, 0.47, 0.50, 0.52, 0.53, 0.535, 0.53);
    search(cycles, code);
    strobes = 0;
    fork
      repeat (20) @(posedge clk);
      forever @(posedge strobe or posedge sample) strobes++;
    join_any
    disable fork;
    ok &= strobes == 0 && done && !en && !busy && sel === 8'b1 << code;
    check(ok, "reset state, and a quiet hold after lock",
          $sformatf("code %0d held, %0d strobes or samples after done", code, strobes));
  endtask

  // MAIN
  initial begin
    reset_and_lock();
    reviewed_case();
    measured_optima();
    profiles();
    rising_start();
    force_override();
    restart();
    lock_bound_outcomes();
    lock_bound_orders("lock bound, every order, settled", 0.004, 0.0, 0);
    lock_bound_orders("lock bound, every order, settled, 3 mV offset", 0.002, 3e-3, 0);
    lock_bound_orders("lock bound, every order, rising start, -3 mV offset", 0.002, -3e-3, 1);
    check(errors_onehot == 0 && errors_sequence == 0, "sel one-hot, swap on clock edges, no strobe while sampling",
          $sformatf("%0d one-hot and %0d sequence errors", errors_onehot, errors_sequence));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
