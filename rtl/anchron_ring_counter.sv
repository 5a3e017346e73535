// Divide-by-four and Gray counter of the self-test ring.
// The divide-by-four brings the ring down to at most about 0.2 GHz, and a Gray-coded
// counter counts the divided cycles, so the reference domain can sample it at any time.
// Everything here is held in reset while ring_en is low. ring_clk rests high then and
// starts a few ns after ring_en rises, so the release never meets a clock edge.
module anchron_ring_counter #(
  parameter int WIDTH = 16
) (
  input  logic             ring_clk,
  input  logic             ring_en,
  output logic [WIDTH-1:0] gray
);

  logic divided;
  logic [WIDTH-1:0] binary;

  anchron_ring_divider divider (
    .ring_clk(ring_clk),
    .ring_en(ring_en),
    .divided(divided)
  );

  always_ff @(posedge divided or negedge ring_en)
    if (!ring_en) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

endmodule
