// Divide-by-four of two toggle flops, held in reset while ring_en is low
module anchron_ring_divider (
  input  logic ring_clk,
  input  logic ring_en,
  output logic divided
);

  logic half, half_b;

  always_ff @(posedge ring_clk or negedge ring_en)
    if (!ring_en) half <= 1'b0;
    else half <= ~half;

  assign half_b = ~half;

  always_ff @(posedge half_b or negedge ring_en)
    if (!ring_en) divided <= 1'b0;
    else divided <= ~divided;

endmodule
