// Self-test controller of Anchron.
// In normal mode it passes the code register through to the analog block. On a start
// request it parks the pad, blocks the pin, sets coarse code 7 and closes the ring, then
// counts divided ring cycles over a window of reference cycles at fine codes 0 and 7.
// The two counts give the ring periods and the fine step, (P7 - P0) / 14, by a sequential
// divider. Periods and step are reported in units of 1/16 ps.
module anchron_selftest
  import anchron_selftest_pkg::*;
#(
  parameter int WINDOW = 8192,
  parameter int DISCARD = 64,
  parameter int REF_PERIOD_PS = 20000,
  // Plausible ring periods. The ring bench gives 2.18 ns for the fastest P0 (ff_cold) and
  // 5.43 ns for the slowest P7 (ss_hot). The lower bound must stay above a third of the
  // slowest period (1.81 ns), so that a three-edge ring is caught.
  parameter int PERIOD_MIN_PS = 1950,
  parameter int PERIOD_MAX_PS = 6300,
  parameter int COUNT_BITS = 16,
  parameter int PERIOD_BITS = 20
) (
  input  logic                          ref_clk,
  input  logic                          rst_n,
  input  logic                          start,
  input  logic                          code_write,
  input  logic [5:0]                    code_request,
  input  logic                          ring_clk,

  output logic [5:0]                    code,
  output logic                          pin_en,
  output logic                          ring_en,
  output logic                          park_b,

  output logic                          busy,
  output logic                          valid,
  output logic                          error,
  output logic                          restarted,
  output logic                          flag_zero,
  output logic                          flag_overflow,
  output logic                          flag_implausible,
  output logic [COUNT_BITS-1:0]         count_p0,
  output logic [COUNT_BITS-1:0]         count_p7,
  output logic [PERIOD_BITS-1:0]        period_p0,
  output logic [PERIOD_BITS-1:0]        period_p7,
  output logic signed [PERIOD_BITS-1:0] step
);

  // A count N of divided cycles in the window gives the period in 1/16 ps as SCALE / N.
  localparam logic [63:0] CYCLES_PS = 64'(WINDOW) * 64'(REF_PERIOD_PS);
  localparam logic [63:0] SCALE = 64'd4 * CYCLES_PS;
  localparam logic [63:0] COUNT_HIGH = CYCLES_PS / (64'd4 * 64'(PERIOD_MIN_PS));
  localparam logic [63:0] COUNT_LOW = (CYCLES_PS + 64'd4 * 64'(PERIOD_MAX_PS) - 64'd1)
                                      / (64'd4 * 64'(PERIOD_MAX_PS));
  localparam int NUMERATOR_BITS = $clog2(SCALE + 64'd2 ** COUNT_BITS);
  localparam int TIMER_BITS = $clog2(WINDOW + 1);

  localparam logic [5:0] CODE_FINE0 = 6'b111_000;
  localparam logic [5:0] CODE_FINE7 = 6'b111_111;

  state_t state, state_next;
  logic hold;
  logic [5:0] code_register;

  // reset: asserted at once, released on ref_clk
  logic reset_meta, reset_n_status;
  logic reset_seen_meta, reset_n_state;
  logic reset_pending, freeze;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n_status <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n_status <= reset_meta;
    end

  // The sequence registers keep their clock through a reset, because the code, pin_en and
  // park_b must follow ring_en in steps. They see the reset two cycles after it is asserted.
  always_ff @(posedge ref_clk) begin
    reset_seen_meta <= reset_n_status;
    reset_n_state <= reset_seen_meta;
  end

  assign reset_pending = !reset_n_state;
  assign freeze = !reset_n_status && !reset_pending;

  // ring count into the reference domain
  logic [COUNT_BITS-1:0] gray_ring, gray_ref;
  logic [COUNT_BITS-1:0] binary_now, binary_last, delta;

  anchron_ring_counter #(.WIDTH(COUNT_BITS)) ring_counter (
    .ring_clk(ring_clk),
    .ring_en(ring_en),
    .gray(gray_ring)
  );

  anchron_sync #(.WIDTH(COUNT_BITS)) gray_sync (
    .clk(ref_clk),
    .in(gray_ring),
    .out(gray_ref)
  );

  assign binary_now = gray_to_binary(gray_ref);

  always_ff @(posedge ref_clk)
    binary_last <= binary_now;

  assign delta = binary_now - binary_last;

  // window, discard and count
  logic [TIMER_BITS-1:0] timer;
  logic [COUNT_BITS:0]   discarded;
  logic [COUNT_BITS:0]   tally;
  logic [COUNT_BITS+1:0] tally_sum;
  logic                  window_end, discard_end;
  logic                  count_zero, count_overflow, count_implausible, count_good;

  assign window_end = timer == TIMER_BITS'(WINDOW - 1);
  assign discard_end = discarded + delta >= (COUNT_BITS + 1)'(DISCARD) || window_end;
  assign tally_sum = tally + delta;

  assign count_zero = tally == '0;
  assign count_overflow = tally[COUNT_BITS];
  assign count_implausible = 64'(tally) < COUNT_LOW || 64'(tally) > COUNT_HIGH;
  assign count_good = !count_zero && !count_overflow && !count_implausible;

  // divider
  logic                      divide_start, divide_done, divide_by_zero;
  logic [NUMERATOR_BITS-1:0] numerator, quotient;
  logic [COUNT_BITS-1:0]     denominator;
  logic [PERIOD_BITS:0]      difference;
  logic [PERIOD_BITS-1:0]    magnitude;

  assign difference = {1'b0, period_p7} - {1'b0, period_p0};
  assign magnitude = difference[PERIOD_BITS] ? PERIOD_BITS'(-difference)
                                             : difference[PERIOD_BITS-1:0];

  always_comb begin
    case (state)
      S_DIVIDE_P0: begin
        numerator = NUMERATOR_BITS'(SCALE);
        denominator = count_p0;
      end
      S_DIVIDE_P7: begin
        numerator = NUMERATOR_BITS'(SCALE);
        denominator = count_p7;
      end
      default: begin
        numerator = NUMERATOR_BITS'(magnitude);
        denominator = COUNT_BITS'(14);
      end
    endcase
  end

  assign divide_start = !hold && (state == S_DIVIDE_P0 || state == S_DIVIDE_P7
                                  || state == S_DIVIDE_STEP);

  anchron_sequential_divider #(
    .NUMERATOR_BITS(NUMERATOR_BITS),
    .DENOMINATOR_BITS(COUNT_BITS)
  ) divider (
    .clk(ref_clk),
    .reset_n(reset_n_status),
    .start(divide_start),
    .numerator(numerator),
    .denominator(denominator),
    .done(divide_done),
    .by_zero(divide_by_zero),
    .quotient(quotient)
  );

  // sequence
  always_comb begin
    state_next = state;
    case (state)
      S_IDLE:        if (start) state_next = S_PARK;
      S_PARK:        if (hold) state_next = S_CODE;
      S_CODE:        if (hold) state_next = S_DISCARD_P0;
      S_DISCARD_P0:  if (discard_end) state_next = S_COUNT_P0;
      S_COUNT_P0:    if (window_end) state_next = S_CHECK_P0;
      S_CHECK_P0:
        if (count_good) state_next = S_DISCARD_P7;
        else if (restarted) state_next = S_STOP;
        else state_next = S_RESTART;
      S_DISCARD_P7:  if (discard_end) state_next = S_COUNT_P7;
      S_COUNT_P7:    if (window_end) state_next = S_CHECK_P7;
      S_CHECK_P7:
        if (count_good || restarted) state_next = S_STOP;
        else state_next = S_RESTART;
      S_RESTART:     if (hold) state_next = S_CODE;
      S_STOP:        if (hold) state_next = S_RESTORE;
      S_RESTORE:     state_next = S_UNPARK;
      S_UNPARK:
        if (hold && error) state_next = S_IDLE;
        else if (hold) state_next = S_DIVIDE_P0;
      S_DIVIDE_P0:   if (divide_done) state_next = S_DIVIDE_P7;
      S_DIVIDE_P7:   if (divide_done) state_next = S_DIVIDE_STEP;
      S_DIVIDE_STEP: if (divide_done) state_next = S_IDLE;
      S_ABORT:       if (hold) state_next = S_IDLE;
      default:       state_next = S_ABORT;
    endcase

    // A reset unwinds through S_ABORT from every state: the pin and code come back on
    // entry, two cycles after ring_en fell, and the pad is released two cycles later.
    // Going there whatever the state also makes the state known after a reset from power-up.
    if (reset_pending) state_next = S_ABORT;
  end

  always_ff @(posedge ref_clk) begin
    state <= state_next;
    hold <= state_next == state;

    // A reset freezes the code, pin_en and park_b at once, until the sequence has seen it
    // and unwinds. reset_n_status falls between clock edges, so at one edge a register may
    // keep its value or take the next one. Every change that can meet it is harmless: either
    // the ring has been stopped for two cycles or only the fine code moves.
    if (!freeze) begin
      case (state_next)
        S_PARK, S_RESTART, S_STOP:
          code <= code;
        S_CODE, S_DISCARD_P0, S_COUNT_P0, S_CHECK_P0:
          code <= CODE_FINE0;
        S_DISCARD_P7, S_COUNT_P7, S_CHECK_P7:
          code <= CODE_FINE7;
        default:
          code <= reset_pending ? '0 : code_register;
      endcase

      case (state_next)
        S_IDLE, S_UNPARK, S_DIVIDE_P0, S_DIVIDE_P7, S_DIVIDE_STEP, S_ABORT:
          pin_en <= 1'b1;
        default:
          pin_en <= 1'b0;
      endcase

      case (state_next)
        S_IDLE, S_DIVIDE_P0, S_DIVIDE_P7, S_DIVIDE_STEP:
          park_b <= 1'b1;
        S_ABORT:
          park_b <= state == S_ABORT && hold ? 1'b1 : park_b;
        default:
          park_b <= 1'b0;
      endcase
    end

    timer <= state_next == state ? timer + 1'b1 : '0;

    if (state_next != state)
      discarded <= '0;
    else
      discarded <= discarded + delta;

    if (state_next != state && state_next != S_CHECK_P0 && state_next != S_CHECK_P7)
      tally <= '0;
    else if (state == S_COUNT_P0 || state == S_COUNT_P7)
      tally <= tally_sum > (COUNT_BITS + 2)'(2 ** COUNT_BITS) ? (COUNT_BITS + 1)'(2 ** COUNT_BITS)
                                                                : tally_sum[COUNT_BITS:0];
  end

  // The ring may run only while the sequence is in a ring state and no reset is pending.
  // A reset clears ring_en at once, and a short reset pulse cannot let it rise again before
  // the sequence has seen the reset.
  logic ring_next;

  always_comb
    case (state_next)
      S_DISCARD_P0, S_COUNT_P0, S_CHECK_P0, S_DISCARD_P7, S_COUNT_P7:
        ring_next = reset_n_status && !reset_pending;
      default:
        ring_next = 1'b0;
    endcase

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ring_en <= 1'b0;
    else ring_en <= ring_next;

  // code register
  always_ff @(posedge ref_clk)
    if (reset_pending) code_register <= '0;
    else if (code_write) code_register <= code_request;

  // status
  logic [COUNT_BITS-1:0] count_reported;

  assign count_reported = count_overflow ? '1 : tally[COUNT_BITS-1:0];

  always_ff @(posedge ref_clk or negedge reset_n_status)
    if (!reset_n_status) begin
      busy <= 1'b0;
      valid <= 1'b0;
      error <= 1'b0;
      restarted <= 1'b0;
      flag_zero <= 1'b0;
      flag_overflow <= 1'b0;
      flag_implausible <= 1'b0;
      count_p0 <= '0;
      count_p7 <= '0;
      period_p0 <= '0;
      period_p7 <= '0;
      step <= '0;
    end else begin
      busy <= state_next != S_IDLE && state_next != S_ABORT;

      if (state == S_IDLE && state_next == S_PARK) begin
        valid <= 1'b0;
        error <= 1'b0;
        restarted <= 1'b0;
        flag_zero <= 1'b0;
        flag_overflow <= 1'b0;
        flag_implausible <= 1'b0;
        count_p0 <= '0;
        count_p7 <= '0;
        period_p0 <= '0;
        period_p7 <= '0;
        step <= '0;
      end

      if (state == S_CHECK_P0) count_p0 <= count_reported;
      if (state == S_CHECK_P7) count_p7 <= count_reported;

      if ((state == S_CHECK_P0 || state == S_CHECK_P7) && !count_good && !reset_pending) begin
        if (count_zero) flag_zero <= 1'b1;
        else if (count_overflow) flag_overflow <= 1'b1;
        else flag_implausible <= 1'b1;
        if (restarted) error <= 1'b1;
        else restarted <= 1'b1;
      end

      // The divider is only started on good counts, and refuses a zero denominator anyway.
      if (divide_done && !reset_pending) begin
        if (divide_by_zero) error <= 1'b1;
        else if (state == S_DIVIDE_P0) period_p0 <= saturate(quotient);
        else if (state == S_DIVIDE_P7) period_p7 <= saturate(quotient);
        else if (state == S_DIVIDE_STEP) begin
          step <= difference[PERIOD_BITS] ? -$signed(PERIOD_BITS'(quotient))
                                          : $signed(PERIOD_BITS'(quotient));
          valid <= 1'b1;
        end
      end
    end

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [PERIOD_BITS-1:0] saturate(input logic [NUMERATOR_BITS-1:0] value);
    return value >= NUMERATOR_BITS'(2 ** PERIOD_BITS - 1) ? '1 : value[PERIOD_BITS-1:0];
  endfunction

endmodule
