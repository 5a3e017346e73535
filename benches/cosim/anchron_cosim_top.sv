// Co-simulation top of the self-test controller, for ngspice's d_cosim
`timescale 1ps/1ps
module anchron_cosim_top #(
  // a few discards and a 16-cycle window on a 160 MHz reference
  parameter int WINDOW = 16,
  parameter int DISCARD = 2,
  parameter int REF_PERIOD_PS = 6250,
  // normal-mode code, restored at exit
  parameter logic [5:0] CODE_NORMAL = 6'd21
) (
  // d_cosim maps these ports in order, inputs first and each vector's MSB first, so the
  // A-device in benches/cosim.sp must list its nodes in the same order
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       code_write,
  input  logic       ring_clk,
  output logic [5:0] code,
  output logic       pin_en,
  output logic       ring_en,
  output logic       park_b
);

  logic busy, valid, error, restarted, flag_zero, flag_overflow, flag_implausible;
  logic [15:0] count_p0, count_p7;
  logic [19:0] period_p0, period_p7;
  logic signed [19:0] step;

  anchron_selftest #(
    .WINDOW(WINDOW),
    .DISCARD(DISCARD),
    .REF_PERIOD_PS(REF_PERIOD_PS)
  ) controller (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(start),
    .code_write(code_write), .code_request(CODE_NORMAL), .ring_clk(ring_clk),
    .code(code), .pin_en(pin_en), .ring_en(ring_en), .park_b(park_b),
    .busy(busy), .valid(valid), .error(error), .restarted(restarted),
    .flag_zero(flag_zero), .flag_overflow(flag_overflow), .flag_implausible(flag_implausible),
    .count_p0(count_p0), .count_p7(count_p7),
    .period_p0(period_p0), .period_p7(period_p7), .step(step)
  );

  initial
    $display("cosim: setup window=%0d discard=%0d ref_period_ps=%0d code_normal=%0d",
             WINDOW, DISCARD, REF_PERIOD_PS, CODE_NORMAL);

  // Every state the sequence enters, with the counts and flags as they stand 1 ps after
  // the reference edge that changed it (they change on the same edge as the state).
  always @(controller.state)
    #1 $display("cosim: state %s at_ps=%0t count_p0=%0d count_p7=%0d restarted=%0d zero=%0d overflow=%0d implausible=%0d error=%0d",
                controller.state.name(), $time - 1, count_p0, count_p7, restarted,
                flag_zero, flag_overflow, flag_implausible, error);

  always @(negedge rst_n)
    $display("cosim: reset state %s at_ps=%0t", controller.state.name(), $time);

endmodule
