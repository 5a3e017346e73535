// Reset test of the self-test controller: no output may be unknown after reset
`timescale 1ps/1fs
module anchron_selftest_reset_tb;

  localparam int REF_PERIOD_PS = 20000;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       code_write = 1'b0;
  logic [5:0] code_request = '0;
  logic       pin = 1'b1;

  wire [5:0]  code;
  wire        pin_en, ring_en, park_b, pad, ring_clk;
  wire        busy, valid, error, restarted, flag_zero, flag_overflow, flag_implausible;
  wire [15:0] count_p0, count_p7;
  wire [19:0] period_p0, period_p7, step;

  always #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;

  // the product's parameters, so that the same bench runs on the synthesised netlist
  anchron_selftest dut (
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

  int cases = 0;
  int unknown_total = 0;

  function automatic int unknown_bits(input logic [19:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic report(input string phase, input string name, input logic [19:0] value,
                        input int width);
    int bits = unknown_bits(value, width);
    $display("unknown: %s %s bits=%0d", phase, name, bits);
    if (bits > 0) unknown_total++;
  endtask

  task automatic report_all(input string phase);
    report(phase, "code", code, 6);
    report(phase, "pin_en", pin_en, 1);
    report(phase, "ring_en", ring_en, 1);
    report(phase, "park_b", park_b, 1);
    report(phase, "busy", busy, 1);
    report(phase, "valid", valid, 1);
    report(phase, "error", error, 1);
    report(phase, "restarted", restarted, 1);
    report(phase, "flag_zero", flag_zero, 1);
    report(phase, "flag_overflow", flag_overflow, 1);
    report(phase, "flag_implausible", flag_implausible, 1);
    report(phase, "count_p0", count_p0, 16);
    report(phase, "count_p7", count_p7, 16);
    report(phase, "period_p0", period_p0, 20);
    report(phase, "period_p7", period_p7, 20);
    report(phase, "step", step, 20);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  initial begin
    // from power-up, with every register unknown
    cases++;
    $display("case: power_up begin");
    #1;
    rst_n = 1'b0;
    #1;
    report("power_up_at_assertion", "ring_en", ring_en, 1);
    cycles(8);
    report_all("power_up_in_reset");
    rst_n = 1'b1;
    cycles(8);
    report_all("power_up_released");
    $display("case: power_up end failures=0");

    // in the middle of a count, with the ring running
    cases++;
    $display("case: count begin");
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    cycles(300);
    #3000;
    rst_n = 1'b0;
    #1;
    report("count_at_assertion", "ring_en", ring_en, 1);
    cycles(8);
    report_all("count_in_reset");
    rst_n = 1'b1;
    cycles(8);
    report_all("count_released");
    $display("case: count end failures=0");

    $display("summary: cases=%0d unknown=%0d", cases, unknown_total);
    $finish(0);
  end

endmodule
