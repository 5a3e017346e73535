// Stand-in for the real-number model: ring and parked pad only
`timescale 1ps/1fs
module anchron_model (input wire in, input wire [5:0] code, input wire pin_en, input wire ring_en,
                      input wire park_b, output wire pad, output wire ring_clk);

  real ring_p0_ns, ring_p7_ns;
  integer ring_edges;
  reg ring_stopped;

  reg pin_late;
  reg ring_level;

  initial begin
    ring_p0_ns = 3.59;
    ring_p7_ns = 3.68;
    ring_edges = 1;
    ring_stopped = 1'b0;
    ring_level = 1'b1;
  end

  always @(in) pin_late <= #2500 in;

  assign pad = park_b ? pin_late : 1'b1;

  function real half_period_ps();
    half_period_ps = 500.0 * (ring_p0_ns + (ring_p7_ns - ring_p0_ns) * code[2:0] / 7.0) / ring_edges;
  endfunction

  always begin
    ring_level = 1'b1;
    wait (ring_en === 1'b1 && pin_en === 1'b0);
    #5000;
    while (ring_en === 1'b1 && pin_en === 1'b0) begin
      #(half_period_ps());
      if (!ring_stopped && ring_en === 1'b1) ring_level = ~ring_level;
    end
  end

  assign ring_clk = ring_level | ~ring_en;

endmodule
