// Ring clock and pad of the model in self-test, printed as "failures = N".
`timescale 1ps/1fs

module anchron_model_ring_tb;

  reg in = 1'b0;
  reg [5:0] code = 6'd56;
  reg pin_en = 1'b1, ring_en = 1'b0, park_b = 1'b1;
  wire pad, ring_clk;
  integer failures = 0;
  real last_rise, period;

  anchron_model dut (.in(in), .code(code), .pin_en(pin_en), .ring_en(ring_en), .park_b(park_b),
                     .pad(pad), .ring_clk(ring_clk));

  task check (input ok, input [8*64-1:0] what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0t: %0s", $realtime, what);
    end
  endtask

  // mean period over four rising edges of the ring clock
  task measure (output real mean);
    begin
      @(posedge ring_clk);
      last_rise = $realtime;
      repeat (4) @(posedge ring_clk);
      mean = ($realtime - last_rise) / 4.0;
    end
  endtask

  initial begin
    #100;
    dut.ring_p0_ns = 2.0;
    dut.ring_p7_ns = 2.7;

    // self-test entry: pad parked, ring from coarse code 7
    park_b = 1'b0;
    pin_en = 1'b0;
    #1000;
    check(pad === 1'b1, "pad parked");
    check(ring_clk === 1'b1, "ring clock rests high");
    ring_en = 1'b1;
    #1;
    check(ring_clk === 1'b1, "no edge before the ring start time");
    #(1000.0 * dut.ring_start_ns);
    check(ring_clk === 1'b0, "first edge after the ring start time");

    measure(period);
    check(period > 1999.0 && period < 2001.0, "period at fine code 0");
    code = 6'd59;
    #3000;
    measure(period);
    check(period > 2299.0 && period < 2301.0, "period at fine code 3");
    code = 6'd63;
    #3000;
    measure(period);
    check(period > 2699.0 && period < 2701.0, "period at fine code 7");

    dut.ring_edges = 3;
    #3000;
    measure(period);
    check(period > 899.0 && period < 901.0, "three-edge ring");
    dut.ring_edges = 1;

    dut.ring_stopped = 1'b1;
    #3000;
    fork : stopped
      begin @(ring_clk) check(0, "stopped ring moved"); end
      begin #20000 disable stopped; end
    join
    dut.ring_stopped = 1'b0;
    measure(period);
    check(period > 2699.0 && period < 2701.0, "ring runs again");
    check(pad === 1'b1, "pad parked through self-test");

    // exit
    ring_en = 1'b0;
    #1;
    check(ring_clk === 1'b1, "ring clock high after ring_en falls");
    pin_en = 1'b1;
    #1000;
    check(ring_clk === 1'b1, "ring clock stays high");
    ring_en = 1'b1;
    #1;
    check(ring_clk === 1'bx, "ring_en and pin_en both high is unknown");
    ring_en = 1'b0;

    // pin mode: transport delay of the code
    code = 6'd0;
    park_b = 1'b1;
    #5000;
    in = 1'b1;
    #(dut.latency_ps[0] - 1.0);
    check(pad === 1'b0, "pad not yet risen");
    #2;
    check(pad === 1'b1, "pad risen after the latency");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
