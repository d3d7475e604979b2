// Start-up hill-climb that picks the bias DAC code from two input-swapped comparator decisions a trial.
module harvest_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,      // asynchronous, from the power-on reset
  input  logic       cmp,
  input  logic       \force ,    // code_in sets the code (reserved word, so escaped)
  input  logic [2:0] code_in,
  output logic [7:0] sel,
  output logic       en,
  output logic       sample,
  output logic       swap,
  output logic       strobe,
  output logic       busy,
  output logic       done
);

  // The best code at 6 dBm at every corner, first tried upward toward the optimum at 0 dBm slow_cold.
  localparam logic [2:0] START_CODE = 3'd2;
  localparam logic       START_UP = 1'b1;

  // Two checks, because a third with its resample would take the worst lock to 53 cycles.
  localparam logic [1:0] SETTLE_CHECKS = 2'd2;

  typedef enum logic [3:0] {
    IDLE,
    PREPARE_1,
    PREPARE_2,
    SAMPLE,
    STEP,
    WAIT_1,
    WAIT_2,
    STROBE_DIRECT,
    STROBE_SWAPPED,
    LOCKED
  } state_t;

  state_t     state, state_next;
  logic [2:0] code, code_next;             // code on the DAC
  logic [2:0] kept, kept_next;             // last kept code, the reference on the hold cap
  logic [2:0] target, target_next;         // code of the trial after a sample
  logic       up, up_next;                 // search direction
  logic       fresh, fresh_next;           // nothing kept yet in this direction
  logic       reversed, reversed_next;
  logic       retry, retry_next;           // trial two codes beyond the last kept one
  logic       checking, checking_next;     // settle checks on the start code
  logic [1:0] checks, checks_next;
  logic       better_direct, better_direct_next;
  logic       strobe_cycle;

  // START SYNCHRONISER
  logic [2:0] start_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start};

  wire start_rise = start_sync[1] & ~start_sync[2];

  // DECISION
  wire better_swapped = ~cmp;
  wire keep  = better_direct & better_swapped;
  wire split = better_direct ^ better_swapped;

  function automatic logic [2:0] neighbour(input logic [2:0] from, input logic upward);
    return upward ? from + 3'd1 : from - 3'd1;
  endfunction

  function automatic logic at_end(input logic [2:0] from, input logic upward);
    return upward ? (from == 3'd7) : (from == 3'd0);
  endfunction

  // NEXT STATE
  always_comb begin
    state_next         = state;
    code_next          = code;
    kept_next          = kept;
    target_next        = target;
    up_next            = up;
    fresh_next         = fresh;
    reversed_next      = reversed;
    retry_next         = retry;
    checking_next      = checking;
    checks_next        = checks;
    better_direct_next = better_direct;

    case (state)
      PREPARE_1: state_next = PREPARE_2;
      PREPARE_2: state_next = SAMPLE;

      SAMPLE: begin
        state_next = STEP;
        code_next  = target;
      end

      STEP:          state_next = WAIT_1;
      WAIT_1:        state_next = WAIT_2;
      WAIT_2:        state_next = STROBE_DIRECT;

      STROBE_DIRECT: begin
        state_next         = STROBE_SWAPPED;
        better_direct_next = cmp;
      end

      STROBE_SWAPPED: begin
        if (checking) begin
          checks_next = checks + 2'd1;
          if (!keep) begin
            checking_next = 1'b0;
            state_next    = STEP;
            code_next     = neighbour(code, up);
          end else if (checks_next != SETTLE_CHECKS) begin
            state_next  = SAMPLE;
            target_next = code;
          end else begin
            // Still rising on the last check, so resample: the first trial would otherwise read
            // the whole rise since the older sample as "better".
            checking_next = 1'b0;
            state_next    = SAMPLE;
            target_next   = neighbour(code, up);
          end
        end else if (keep) begin
          kept_next  = code;
          fresh_next = 1'b0;
          retry_next = 1'b0;
          if (at_end(code, up)) begin
            state_next = LOCKED;
          end else begin
            state_next  = SAMPLE;
            target_next = neighbour(code, up);
          end
        end else if (split && !retry && !at_end(code, up)) begin
          retry_next = 1'b1;
          state_next = STEP;
          code_next  = neighbour(code, up);
        end else if (fresh && !reversed && !at_end(kept, !up)) begin
          up_next       = !up;
          reversed_next = 1'b1;
          retry_next    = 1'b0;
          state_next    = STEP;
          code_next     = neighbour(kept, !up);
        end else begin
          state_next = LOCKED;
          code_next  = kept;
        end
      end

      default: ;
    endcase

    // A start edge restarts the search from any state.
    if (start_rise) begin
      state_next    = PREPARE_1;
      code_next     = START_CODE;
      kept_next     = START_CODE;
      target_next   = START_CODE;
      up_next       = START_UP;
      fresh_next    = 1'b1;
      reversed_next = 1'b0;
      retry_next    = 1'b0;
      checking_next = 1'b1;
      checks_next   = '0;
    end
  end

  // STATE AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      code          <= START_CODE;
      kept          <= START_CODE;
      target        <= START_CODE;
      up            <= START_UP;
      fresh         <= 1'b1;
      reversed      <= 1'b0;
      retry         <= 1'b0;
      checking      <= 1'b0;
      checks        <= '0;
      better_direct <= 1'b0;
      en            <= 1'b0;
      busy          <= 1'b0;
      sample        <= 1'b0;
      swap          <= 1'b0;
      strobe_cycle  <= 1'b0;
      done          <= 1'b0;
    end else begin
      state         <= state_next;
      code          <= code_next;
      kept          <= kept_next;
      target        <= target_next;
      up            <= up_next;
      fresh         <= fresh_next;
      reversed      <= reversed_next;
      retry         <= retry_next;
      checking      <= checking_next;
      checks        <= checks_next;
      better_direct <= better_direct_next;
      en            <= state_next != IDLE && state_next != LOCKED;
      busy          <= state_next != IDLE && state_next != LOCKED;
      // The first sample spans the two-cycle wait, so the hold caps settle from idle within it.
      sample        <= state_next == PREPARE_1 || state_next == PREPARE_2 || state_next == SAMPLE;
      swap          <= state_next == STROBE_SWAPPED;
      strobe_cycle  <= state_next == STROBE_DIRECT || state_next == STROBE_SWAPPED;
      done          <= state_next == LOCKED;
    end
  end

  // OUTPUTS
  // The two strobe cycles are back to back, so the strobe is gated to the low half of the clock.
  // The comparator then precharges between decisions and decides 50 ns after swap settles.
  harvest_strobe_gate strobe_gate (
    .clk,
    .rst_n,
    .enable (strobe_cycle),
    .strobe
  );

  assign sel = 8'b1 << (\force ? code_in : code);

endmodule
