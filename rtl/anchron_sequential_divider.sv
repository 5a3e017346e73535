// Restoring divider, one quotient bit a cycle, rounded to nearest; quotient holds from done
module anchron_sequential_divider #(
  parameter int NUMERATOR_BITS = 32,
  parameter int DENOMINATOR_BITS = 16
) (
  input  logic                        clk,
  input  logic                        reset_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,
  output logic                        done,
  output logic                        by_zero,
  output logic [NUMERATOR_BITS-1:0]   quotient
);

  localparam int STEP_BITS = $clog2(NUMERATOR_BITS + 1);

  logic [DENOMINATOR_BITS-1:0] divisor;
  logic [DENOMINATOR_BITS:0]   remainder;
  logic [DENOMINATOR_BITS:0]   shifted;
  logic [NUMERATOR_BITS-1:0]   dividend;
  logic [STEP_BITS-1:0]        steps;
  logic                        running;

  logic                        fits;
  logic [NUMERATOR_BITS-1:0]   next_dividend;

  assign shifted = {remainder[DENOMINATOR_BITS-1:0], dividend[NUMERATOR_BITS-1]};
  assign fits = shifted >= {1'b0, divisor};
  assign next_dividend = {dividend[NUMERATOR_BITS-2:0], fits};
  assign quotient = dividend;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divisor <= '0;
      remainder <= '0;
      dividend <= '0;
      steps <= '0;
      running <= 1'b0;
      done <= 1'b0;
      by_zero <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        // A zero denominator is refused: the quotient saturates and by_zero is set.
        by_zero <= denominator == '0;
        if (denominator == '0) begin
          dividend <= '1;
          done <= 1'b1;
          running <= 1'b0;
        end else begin
          divisor <= denominator;
          remainder <= '0;
          // half the divisor added to the numerator rounds to nearest
          dividend <= numerator + NUMERATOR_BITS'(denominator >> 1);
          steps <= STEP_BITS'(NUMERATOR_BITS);
          running <= 1'b1;
        end
      end else if (running) begin
        remainder <= fits ? shifted - {1'b0, divisor} : shifted;
        dividend <= next_dividend;
        steps <= steps - 1'b1;
        if (steps == 1) begin
          running <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
