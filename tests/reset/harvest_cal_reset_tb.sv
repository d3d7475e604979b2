// Reset test of the calibration logic, which fails on any output left unknown once reset is asserted.
`timescale 1ns / 1ps

module harvest_cal_reset_tb;

  localparam int TIMEOUT = 400;

  // DUT
  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic       force_code;
  logic [2:0] code_in;
  logic [7:0] sel;
  logic       en, sample, swap, strobe, busy, done;

  harvest_cal dut (
    .clk, .rst_n, .start, .cmp, .\force (force_code), .code_in,
    .sel, .en, .sample, .swap, .strobe, .busy, .done
  );

  always #50 if (clock_running) clk = ~clk;

  wire [13:0] outputs = {sel, en, sample, swap, strobe, busy, done};

  // Output names, from bit 13 down.
  function automatic string output_name(input int bit_index);
    string names [0:5];
    names = '{"done", "busy", "strobe", "swap", "sample", "en"};
    if (bit_index >= 6) return $sformatf("sel[%0d]", bit_index - 6);
    return names[bit_index];
  endfunction

  // COMPARATOR
  // Known decisions that walk the search through every state: better, better, worse, then split.
  int decisions = 0;

  always @(posedge strobe) begin
    case (decisions % 8)
      0, 1, 2, 3: cmp <= !swap;
      4, 5:       cmp <= swap;
      6:          cmp <= 1'b1;
      default:    cmp <= 1'b0;
    endcase
    decisions++;
  end

  // CHECKS
  int cases = 0;
  int unknown_outputs = 0;
  logic [13:0] unknown_bits;

  task automatic look(input string when);
    for (int k = 0; k < 14; k++)
      if ($isunknown(outputs[k]) && !unknown_bits[k]) begin
        unknown_bits[k] = 1'b1;
        $display("  unknown %s %s", output_name(k), when);
      end
  endtask

  // Outputs are read 1 ns after reset is asserted, then twice in every half cycle for two cycles
  // of reset and three cycles after its release.
  task automatic watch(input int half_cycles, input string when);
    for (int k = 0; k < half_cycles; k++) begin
      #25 look(when);
      #25 look(when);
    end
  endtask

  task automatic finish_case(input string name);
    int count;
    count = $countones(unknown_bits);
    cases++;
    unknown_outputs += count;
    if (count != 0) $display("FAIL %s: %0d outputs unknown", name, count);
    else            $display("PASS %s", name);
  endtask

  // SEARCH CONTROL
  task automatic fresh_search();
    force_code = 1'b0;
    code_in = 3'd0;
    cmp = 1'b0;
    start = 1'b0;
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk) #10 start = 1'b1;
  endtask

  // Runs the search until the state is reached, then waits for the chosen clock phase.
  task automatic reach(input int target, input bit low_phase, output bit found);
    int cycles;
    cycles = 0;
    found = 0;
    while (!found && cycles < TIMEOUT) begin
      @(posedge clk);
      #1 cycles++;
      if (int'(dut.state) == target) found = 1;
    end
    if (found && low_phase) @(negedge clk);
    #10;
  endtask

  // Asserts reset with the inputs made unknown where that is legal, and releases it in the
  // given phase. Force high needs a known code_in, and start must be known at release.
  task automatic reset_now(input string name, input bit force_high, input bit start_high,
                           input bit release_low);
    unknown_bits = '0;
    rst_n = 1'b0;
    cmp = 1'bx;
    start = 1'bx;
    if (force_high) begin
      force_code = 1'b1;
      code_in = 3'd6;
    end else begin
      force_code = 1'b0;
      code_in = 3'bx;
    end
    #1 look("1 ns into reset");
    watch(4, "during reset");
    if (release_low) @(negedge clk);
    else             @(posedge clk);
    #10 start = start_high;
    rst_n = 1'b1;
    watch(6, "after release");
    finish_case(name);
  endtask

  // CASES
  initial begin
    bit found;
    string name;
    string state_names [0:9];
    string halves [0:1];
    state_names = '{"IDLE", "PREPARE_1", "PREPARE_2", "SAMPLE", "STEP", "WAIT_1", "WAIT_2",
                    "STROBE_DIRECT", "STROBE_SWAPPED", "LOCKED"};
    halves = '{"high", "low"};

    // Power-up with the clock stopped and every input unknown but reset.
    start = 1'bx;
    cmp = 1'bx;
    force_code = 1'b0;
    code_in = 3'bx;
    rst_n = 1'b0;
    unknown_bits = '0;
    clk = 1'bx;
    #1 look("at power-up, clock stopped");
    #100 look("at power-up, clock stopped");
    clk = 1'b0;
    clock_running = 1'b1;
    watch(4, "at power-up, clock running");
    @(negedge clk) #10 start = 1'b0;
    rst_n = 1'b1;
    watch(6, "after power-up release");
    finish_case("power-up, clock stopped, inputs unknown");

    // Every state of the search, reset in either half of the clock and released in either half.
    for (int s = 0; s < 10; s++)
      for (int phase = 0; phase < 2; phase++)
        for (int release_phase = 0; release_phase < 2; release_phase++) begin
          fresh_search();
          reach(s, phase, found);
          name = $sformatf("reset in %s, %s half, released in the %s half", state_names[s],
                           halves[phase], halves[release_phase]);
          if (!found) begin
            unknown_bits = '1;
            $display("  state %s never reached", state_names[s]);
            finish_case(name);
          end else begin
            reset_now(name, 1'b0, 1'b0, release_phase);
          end
        end

    // The strobe itself high: the low half of each strobe cycle.
    for (int s = 7; s <= 8; s++) begin
      fresh_search();
      reach(s, 1'b1, found);
      name = $sformatf("reset while the strobe is high, %s", state_names[s]);
      if (!found || strobe !== 1'b1) begin
        unknown_bits = '1;
        $display("  strobe not high in %s", state_names[s]);
      end
      if (found) reset_now(name, 1'b0, 1'b0, 1'b1);
      else       finish_case(name);
    end

    // Force and start held high through reset.
    for (int s = 0; s < 10; s += 3)
      for (int phase = 0; phase < 2; phase++) begin
        fresh_search();
        reach(s, phase, found);
        reset_now($sformatf("force high through reset in %s, %s half", state_names[s],
                            halves[phase]), 1'b1, 1'b0, phase);
        fresh_search();
        reach(s, phase, found);
        reset_now($sformatf("start high through reset in %s, %s half", state_names[s],
                            halves[phase]), 1'b0, 1'b1, phase);
      end

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
