// Self-checking testbench of the self-test controller around the real-number model
`timescale 1ps/1fs
module anchron_selftest_tb;
  import anchron_selftest_pkg::*;

  parameter int WINDOW = 8192;
  parameter int DISCARD = 64;

  localparam int REF_PERIOD_PS = 20000;
  localparam real T = REF_PERIOD_PS;

  // ring bench with the fine line extracted: fastest P0 (ff_cold) and slowest P7 (ss_hot)
  localparam real FASTEST_P0_NS = 2.18;
  localparam real SLOWEST_P7_NS = 5.43;
  localparam int SELFTEST_CYCLES = 6 * WINDOW + 8 * DISCARD + 2000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       code_write = 1'b0;
  logic [5:0] code_request = '0;
  logic       pin = 1'b1;

  wire [5:0]  code;
  wire        pin_en, ring_en, park_b, pad, ring_clk;
  wire        busy, valid, error, restarted, flag_zero, flag_overflow, flag_implausible;
  wire [15:0] count_p0, count_p7;
  wire [19:0] period_p0, period_p7;
  wire signed [19:0] step;

  always #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;

  anchron_selftest #(
    .WINDOW(WINDOW),
    .DISCARD(DISCARD),
    .REF_PERIOD_PS(REF_PERIOD_PS)
  ) dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(start),
    .code_write(code_write), .code_request(code_request), .ring_clk(ring_clk),
    .code(code), .pin_en(pin_en), .ring_en(ring_en), .park_b(park_b),
    .busy(busy), .valid(valid), .error(error), .restarted(restarted),
    .flag_zero(flag_zero), .flag_overflow(flag_overflow), .flag_implausible(flag_implausible),
    .count_p0(count_p0), .count_p7(count_p7),
    .period_p0(period_p0), .period_p7(period_p7), .step(step)
  );

  anchron_model model (
    .in(pin), .code(code), .pin_en(pin_en), .ring_en(ring_en),
    .park_b(park_b), .pad(pad), .ring_clk(ring_clk)
  );

  // case bookkeeping
  string case_name = "";
  int    case_failures = 0;
  int    total_failures = 0;
  int    case_count = 0;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    case_count++;
    $display("case: %s begin", name);
  endtask

  task automatic end_case();
    $display("case: %s end failures=%0d", case_name, case_failures);
    total_failures += case_failures;
    case_name = "";
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("check: %s pass %s", case_name, what);
    end else begin
      $display("check: %s FAIL %s", case_name, what);
      case_failures++;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // order of the analog controls
  // Every rule is checked on each change, so the reset cases and the planted faults are
  // caught wherever in the sequence they strike.
  realtime ring_fell = -1.0e12, pin_fell = -1.0e12, pin_rose = -1.0e12;
  realtime code_moved = -1.0e12;
  bit      pin_may_move = 1'b0;
  bit      armed = 1'b0;

  always @(posedge ring_en) if (armed) begin
    check(pin_en === 1'b0 && park_b === 1'b0, "ring enabled with the pin blocked and the pad parked");
    check(code === 6'b111_000, "ring enabled at coarse 7, fine 0");
    check($realtime - code_moved >= 2 * T - 1, "ring enabled two cycles after the code settled");
    check($realtime - pin_fell >= 4 * T - 1, "ring enabled four cycles after the pin was blocked");
  end

  always @(negedge ring_en)
    ring_fell = $realtime;

  always @(code) if (armed) begin
    if (ring_en === 1'b1)
      check(code === 6'b111_111, "only fine 7 is set while the ring runs");
    else
      check($realtime - ring_fell >= 2 * T - 1, "code changes two cycles after the ring stopped");
    code_moved = $realtime;
  end

  always @(negedge pin_en)
    pin_fell = $realtime;

  always @(posedge pin_en) if (armed) begin
    check(ring_en === 1'b0 && $realtime - ring_fell >= 2 * T - 1,
          "pin enabled two cycles after the ring stopped");
    pin_rose = $realtime;
  end

  always @(posedge park_b)
    if (armed) check(pin_en === 1'b1 && $realtime - pin_rose >= 2 * T - 1,
          "pad released two cycles after the pin was enabled");

  always @(negedge pad)
    if (armed && !pin_may_move)
      check(1'b0, "pad stays high with the pin held high");

  // ring faults that the bench plants in the model
  bit clear_edges_on_stop = 1'b0;
  bit three_edges_at_fine7 = 1'b0;
  bit stop_at_fine7 = 1'b0;

  always @(negedge ring_en)
    if (clear_edges_on_stop) model.ring_edges = 1;

  always @(code)
    if (code === 6'b111_111) begin
      if (three_edges_at_fine7) begin
        model.ring_edges = 3;
        three_edges_at_fine7 = 1'b0;
      end
      if (stop_at_fine7) model.ring_stopped = 1'b1;
    end

  task automatic set_ring(input real p0_ns, input real p7_ns, input int edges, input bit stopped);
    model.ring_p0_ns = p0_ns;
    model.ring_p7_ns = p7_ns;
    model.ring_edges = edges;
    model.ring_stopped = stopped;
    clear_edges_on_stop = 1'b0;
    three_edges_at_fine7 = 1'b0;
    stop_at_fine7 = 1'b0;
  endtask

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic write_code(input logic [5:0] value);
    @(negedge ref_clk);
    code_request = value;
    code_write = 1'b1;
    @(negedge ref_clk);
    code_write = 1'b0;
  endtask

  task automatic request_selftest();
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
  endtask

  task automatic wait_idle(input int limit);
    int waited = 0;
    while ((busy !== 1'b0 || dut.state !== S_IDLE) && waited < limit) begin
      @(negedge ref_clk);
      waited++;
    end
    check(busy === 1'b0 && dut.state === S_IDLE, "self-test ends");
  endtask

  task automatic wait_state(input state_t target, input string label, input int limit);
    int waited = 0;
    while (dut.state !== target && waited < limit) begin
      @(negedge ref_clk);
      waited++;
    end
    check(dut.state === target, {"reaches ", label});
  endtask

  task automatic reset_pulse(input int hold_cycles);
    rst_n = 1'b0;
    cycles(hold_cycles);
    rst_n = 1'b1;
  endtask

  task automatic check_normal_mode(input logic [5:0] expected_code);
    check(pin_en === 1'b1 && park_b === 1'b1 && ring_en === 1'b0, "normal mode controls");
    check(code === expected_code, $sformatf("code %0d passed through (is %0d)", expected_code, code));
  endtask

  // results
  function automatic real expected_count(input real period_ns, input int edges);
    return WINDOW * T / (4.0 * 1000.0 * period_ns / edges);
  endfunction

  task automatic check_count(input string name, input logic [15:0] count, input real period_ns,
                             input int edges);
    real expected = expected_count(period_ns, edges);
    check(magnitude(count - expected) <= 1.0,
          $sformatf("%s count %0d against %.1f within one", name, count, expected));
  endtask

  task automatic report_period(input string name, input real given_ns, input logic [19:0] reported);
    real reported_ps = reported / 16.0;
    real given_ps = 1000.0 * given_ns;
    $display("period: %s %s given_ps=%.3f reported_ps=%.4f", case_name, name, given_ps, reported_ps);
    check(magnitude(reported_ps - given_ps) <= 0.01 * given_ps,
          $sformatf("%s %.3f ps against %.3f ps within 1 %%", name, reported_ps, given_ps));
  endtask

  // A count is known to one divided cycle, so each period to 4 P^2 / (WINDOW T), and the
  // step to the sum of both over 14, plus half its last bit.
  function automatic real step_resolution_ps(input real p0_ns, input real p7_ns);
    real p0 = 1000.0 * p0_ns, p7 = 1000.0 * p7_ns;
    return (4.0 * p0 * p0 + 4.0 * p7 * p7) / (WINDOW * T) / 14.0 + 1.0 / 32.0;
  endfunction

  task automatic check_good_report(input real p0_ns, input real p7_ns, input bit after_restart,
                                   input bit step_to_one_percent);
    real given_step_ps = 1000.0 * (p7_ns - p0_ns) / 14.0;
    real reported_step_ps = step / 16.0;
    real error_ps = reported_step_ps - given_step_ps;
    check(valid === 1'b1 && error === 1'b0, "result valid without error");
    check(restarted === after_restart, $sformatf("restart flag %0d", after_restart));
    check(flag_zero === 1'b0 && flag_overflow === 1'b0, "no zero or overflow flag");
    if (!after_restart) check(flag_implausible === 1'b0, "no implausible flag");
    check_count("P0", count_p0, p0_ns, 1);
    check_count("P7", count_p7, p7_ns, 1);
    report_period("p0", p0_ns, period_p0);
    report_period("p7", p7_ns, period_p7);
    $display("step: %s given_ps=%.4f reported_ps=%.4f", case_name, given_step_ps, reported_step_ps);
    if (step_to_one_percent)
      check(magnitude(error_ps) <= 0.01 * magnitude(given_step_ps),
            $sformatf("step %.4f ps against %.4f ps within 1 %%", reported_step_ps, given_step_ps));
    else
      check(magnitude(error_ps) <= step_resolution_ps(p0_ns, p7_ns),
            $sformatf("step %.4f ps against %.4f ps within %.4f ps", reported_step_ps,
                      given_step_ps, step_resolution_ps(p0_ns, p7_ns)));
  endtask

  task automatic check_failed_report(input bit zero, input bit overflow, input bit implausible);
    check(valid === 1'b0 && error === 1'b1 && restarted === 1'b1, "error after one restart");
    check(flag_zero === zero && flag_overflow === overflow && flag_implausible === implausible,
          $sformatf("flags zero %0d overflow %0d implausible %0d", zero, overflow, implausible));
    check(period_p0 === '0 && period_p7 === '0 && step === '0, "no period or step reported");
  endtask

  // one self-test from normal mode, with the code that must come back at exit
  task automatic run_selftest(input logic [5:0] user_code);
    request_selftest();
    wait_idle(SELFTEST_CYCLES);
    cycles(2);
    check_normal_mode(user_code);
  endtask

  task automatic range_case(input string name, input real p0_ns, input real p7_ns);
    begin_case(name);
    set_ring(p0_ns, p7_ns, 1, 1'b0);
    run_selftest(6'd9);
    check_good_report(p0_ns, p7_ns, 1'b0, 1'b0);
    end_case();
  endtask

  task automatic beyond_case(input string name, input real p0_ns, input real p7_ns);
    begin_case(name);
    set_ring(p0_ns, p7_ns, 1, 1'b0);
    run_selftest(6'd9);
    check_failed_report(1'b0, 1'b0, 1'b1);
    end_case();
  endtask

  task automatic dr7_case(input string name, input real p0_ns, input real p7_ns);
    begin_case(name);
    set_ring(p0_ns, p7_ns, 1, 1'b0);
    run_selftest(6'd9);
    check_good_report(p0_ns, p7_ns, 1'b0, 1'b1);
    end_case();
  endtask

  // Reset in one state of the sequence. ring_en must fall at once, the code and pin_en two
  // cycles later (they move on the second or third ref_clk edge, depending on where in the
  // cycle the reset falls) and park_b two cycles after them.
  realtime reset_code_moved, reset_pin_rose, reset_park_rose;

  always @(code) reset_code_moved = $realtime;
  always @(posedge pin_en) reset_pin_rose = $realtime;
  always @(posedge park_b) reset_park_rose = $realtime;

  task automatic reset_case(input string name, input state_t target, input int hold_cycles,
                            input real offset_ps);
    realtime fell;
    begin_case(name);
    if (target == S_RESTART) begin
      set_ring(3.59, 3.68, 3, 1'b0);
    end else begin
      set_ring(3.59, 3.68, 1, 1'b0);
    end
    if (target != S_IDLE) request_selftest();
    wait_state(target, name, SELFTEST_CYCLES);
    #(offset_ps);
    reset_code_moved = -1.0e12;
    reset_pin_rose = -1.0e12;
    reset_park_rose = -1.0e12;
    fell = $realtime;
    rst_n = 1'b0;
    #1;
    check(ring_en === 1'b0, "ring_en falls at once");
    if (hold_cycles > 0) begin
      cycles(hold_cycles);
    end else begin
      #3000;
    end
    rst_n = 1'b1;
    cycles(12);
    if (reset_code_moved > fell)
      check(reset_code_moved - fell >= 2 * T && reset_code_moved - fell < 3 * T,
            $sformatf("code moves %.1f ns after reset", (reset_code_moved - fell) / 1000.0));
    if (reset_pin_rose > fell)
      check(reset_pin_rose - fell >= 2 * T && reset_pin_rose - fell < 3 * T,
            $sformatf("pin_en rises %.1f ns after reset", (reset_pin_rose - fell) / 1000.0));
    if (reset_pin_rose > fell && reset_park_rose > reset_pin_rose)
      check(reset_park_rose - reset_pin_rose == 2 * T,
            $sformatf("park_b rises %.1f ns after pin_en", (reset_park_rose - reset_pin_rose) / 1000.0));
    else if (reset_pin_rose > fell)
      check(1'b0, "park_b rises after pin_en");
    check_normal_mode(6'd0);
    check(busy === 1'b0 && valid === 1'b0 && dut.state === S_IDLE, "idle after reset");
    end_case();
  endtask

  // cases
  real minimum_ns, maximum_ns;

  initial begin
    set_ring(3.59, 3.68, 1, 1'b0);
    cycles(8);
    rst_n = 1'b1;
    cycles(8);
    armed = 1'b1;

    // normal mode: the code register passes through and the pad follows the pin
    begin_case("normal_mode");
    check_normal_mode(6'd0);
    write_code(6'd37);
    cycles(1);
    check_normal_mode(6'd37);
    write_code(6'd63);
    cycles(1);
    check_normal_mode(6'd63);
    pin_may_move = 1'b1;
    repeat (4) begin
      pin = ~pin;
      #10000;
      check(pad === pin, "pad follows the pin");
    end
    pin_may_move = 1'b0;
    check(pin === 1'b1, "pin high again");
    write_code(6'd9);
    cycles(1);
    check_normal_mode(6'd9);
    end_case();

    // the plausible range against the ring, with a few percent of margin
    begin_case("plausible_range");
    minimum_ns = dut.PERIOD_MIN_PS / 1000.0;
    maximum_ns = dut.PERIOD_MAX_PS / 1000.0;
    check(minimum_ns >= 1.02 * SLOWEST_P7_NS / 3.0,
          $sformatf("lower bound %.3f ns above a third of the slowest period", minimum_ns));
    check(minimum_ns <= 0.98 * FASTEST_P0_NS,
          $sformatf("lower bound %.3f ns below the fastest P0", minimum_ns));
    check(maximum_ns >= 1.02 * SLOWEST_P7_NS,
          $sformatf("upper bound %.3f ns above the slowest P7", maximum_ns));
    end_case();

    // DR7: ring periods of each corner from the ring bench, fine line extracted
    dr7_case("dr7_tt", 3.30, 3.39);
    dr7_case("dr7_ss_hot", 5.28, 5.43);
    dr7_case("dr7_ss_cold", 5.24, 5.39);
    dr7_case("dr7_ff_cold", 2.18, 2.24);

    // periods across the plausible range
    range_case("range_fast_edge", 1.02 * minimum_ns, 1.04 * minimum_ns);
    range_case("range_3p00ns", 3.00, 3.07);
    range_case("range_4p00ns", 4.00, 4.09);
    range_case("range_5p00ns", 5.00, 5.12);
    range_case("range_slow_edge", 0.96 * maximum_ns, 0.98 * maximum_ns);

    // periods beyond it on both sides
    beyond_case("beyond_fast_edge", 0.97 * minimum_ns, 0.99 * minimum_ns);
    beyond_case("beyond_fast_1p00ns", 1.00, 1.02);
    beyond_case("beyond_slow_edge", 1.02 * maximum_ns, 1.04 * maximum_ns);
    beyond_case("beyond_slow_p7_only", 0.97 * maximum_ns, 1.02 * maximum_ns);

    // a stopped ring gives a zero count and never reaches the divider
    begin_case("ring_stopped");
    set_ring(3.59, 3.68, 1, 1'b1);
    run_selftest(6'd9);
    check_failed_report(1'b1, 1'b0, 1'b0);
    check(count_p0 === 16'd0, "zero count reported");
    check(dut.divider.by_zero === 1'b0, "divider never met a zero denominator");
    end_case();

    begin_case("ring_stops_at_fine7");
    set_ring(3.59, 3.68, 1, 1'b0);
    stop_at_fine7 = 1'b1;
    run_selftest(6'd9);
    check_failed_report(1'b1, 1'b0, 1'b0);
    end_case();

    // three edges in the ring at the slowest period
    begin_case("three_edge_slowest");
    set_ring(5.43, 5.43, 3, 1'b0);
    run_selftest(6'd9);
    check_failed_report(1'b0, 1'b0, 1'b1);
    check_count("P0", count_p0, 5.43, 3);
    end_case();

    // a restart that clears the extra edges recovers
    begin_case("three_edge_cleared_by_restart");
    set_ring(3.59, 3.68, 3, 1'b0);
    clear_edges_on_stop = 1'b1;
    run_selftest(6'd9);
    check_good_report(3.59, 3.68, 1'b1, 1'b0);
    check(flag_implausible === 1'b1, "implausible flag kept after the restart");
    end_case();

    begin_case("three_edge_at_fine7");
    set_ring(3.59, 3.68, 1, 1'b0);
    three_edges_at_fine7 = 1'b1;
    clear_edges_on_stop = 1'b1;
    run_selftest(6'd9);
    check_good_report(3.59, 3.68, 1'b1, 1'b0);
    end_case();

    // a code request during self-test is held and applied at exit
    begin_case("code_change_during_selftest");
    set_ring(3.59, 3.68, 1, 1'b0);
    request_selftest();
    wait_state(S_COUNT_P0, "the P0 count", SELFTEST_CYCLES);
    write_code(6'd45);
    cycles(2);
    check(code === 6'b111_000, "code held at coarse 7, fine 0");
    wait_state(S_DISCARD_P7, "the P7 discard", SELFTEST_CYCLES);
    write_code(6'd22);
    cycles(2);
    check(code === 6'b111_111, "code held at coarse 7, fine 7");
    wait_state(S_UNPARK, "the exit", SELFTEST_CYCLES);
    check(code === 6'd22 && pin_en === 1'b1 && park_b === 1'b0,
          "last request applied before the pin is enabled");
    wait_idle(SELFTEST_CYCLES);
    cycles(2);
    check_normal_mode(6'd22);
    check_good_report(3.59, 3.68, 1'b0, 1'b0);
    write_code(6'd9);
    end_case();

    // DR6: counter width, overflow and zero count
    begin_case("dr6_fastest");
    set_ring(2.18, 2.24, 1, 1'b0);
    run_selftest(6'd9);
    check_good_report(2.18, 2.24, 1'b0, 1'b0);
    end_case();

    begin_case("dr6_three_edge_fastest");
    set_ring(2.18, 2.24, 3, 1'b0);
    run_selftest(6'd9);
    check_failed_report(1'b0, 1'b0, 1'b1);
    check_count("P0", count_p0, 2.18, 3);
    end_case();

    begin_case("dr6_overflow");
    set_ring(0.50, 0.51, 1, 1'b0);
    run_selftest(6'd9);
    check_failed_report(1'b0, 1'b1, 1'b0);
    check(count_p0 === 16'hffff, "overflowing count saturates");
    end_case();

    begin_case("dr6_zero_count");
    set_ring(3.59, 3.68, 1, 1'b1);
    run_selftest(6'd9);
    check_failed_report(1'b1, 1'b0, 1'b0);
    check(count_p0 === 16'd0 && count_p7 === 16'd0, "zero counts reported");
    end_case();

    // reset in every state of the sequence
    reset_case("reset_idle", S_IDLE, 8, 3000.0);
    reset_case("reset_park", S_PARK, 8, 3000.0);
    reset_case("reset_code", S_CODE, 8, 3000.0);
    reset_case("reset_discard_p0", S_DISCARD_P0, 8, 3000.0);
    reset_case("reset_count_p0", S_COUNT_P0, 8, 3000.0);
    reset_case("reset_check_p0", S_CHECK_P0, 8, 3000.0);
    reset_case("reset_discard_p7", S_DISCARD_P7, 8, 3000.0);
    reset_case("reset_count_p7", S_COUNT_P7, 8, 3000.0);
    reset_case("reset_check_p7", S_CHECK_P7, 8, 3000.0);
    reset_case("reset_restart", S_RESTART, 8, 3000.0);
    reset_case("reset_stop", S_STOP, 8, 3000.0);
    reset_case("reset_restore", S_RESTORE, 8, 3000.0);
    reset_case("reset_unpark", S_UNPARK, 8, 3000.0);
    reset_case("reset_divide_p0", S_DIVIDE_P0, 8, 3000.0);
    reset_case("reset_divide_p7", S_DIVIDE_P7, 8, 3000.0);
    reset_case("reset_divide_step", S_DIVIDE_STEP, 8, 3000.0);
    reset_case("reset_short_pulse", S_COUNT_P0, 0, 9000.0);
    reset_case("reset_late_in_cycle", S_COUNT_P7, 8, 9900.0);

    // a reset while the last one is still unwinding
    begin_case("reset_abort");
    set_ring(3.59, 3.68, 1, 1'b0);
    request_selftest();
    wait_state(S_COUNT_P0, "the P0 count", SELFTEST_CYCLES);
    #3000;
    rst_n = 1'b0;
    #3000;
    rst_n = 1'b1;
    wait_state(S_ABORT, "the abort", 8);
    #3000;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(12);
    check_normal_mode(6'd0);
    check(busy === 1'b0 && dut.state === S_IDLE, "idle after reset");
    end_case();

    // a full self-test after all those resets
    begin_case("after_resets");
    write_code(6'd9);
    set_ring(3.59, 3.68, 1, 1'b0);
    run_selftest(6'd9);
    check_good_report(3.59, 3.68, 1'b0, 1'b0);
    end_case();

    $display("summary: cases=%0d failures=%0d", case_count, total_failures);
    $finish(0);
  end

  // Sim-time limit: a hung case leaves no summary line, which fails the bench.
  initial begin
    #(64'd400 * SELFTEST_CYCLES * REF_PERIOD_PS);
    $display("bench error: simulation time limit reached in case %s", case_name);
    $finish(0);
  end

endmodule
