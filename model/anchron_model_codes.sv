// Delay of every code through the model, printed as "rise_<code>_ps = <delay>" lines.
`timescale 1ps/1fs

module anchron_model_codes;

  reg in = 1'b0;
  reg [5:0] code = 6'd0;
  wire pad, ring_clk;
  real start, rise_ps, fall_ps;
  integer setting;

  anchron_model dut (.in(in), .code(code), .pin_en(1'b1), .ring_en(1'b0), .park_b(1'b1),
                     .pad(pad), .ring_clk(ring_clk));

  // each edge waits for the pad, with a time-out of 20 ns
  task edge_delay (input reg level, output real delay);
    begin
      in = level;
      start = $realtime;
      fork : wait_pad
        begin
          wait (pad === level);
          disable wait_pad;
        end
        begin
          #20000;
          $fatal(1, "anchron_model_codes: code %0d: no pad edge", code);
        end
      join
      delay = $realtime - start;
    end
  endtask

  initial begin
    #1000;
    for (setting = 0; setting < 64; setting = setting + 1) begin
      code = setting;
      #1000;
      edge_delay(1'b1, rise_ps);
      #1000;
      edge_delay(1'b0, fall_ps);
      $display("rise_%0d_ps = %.4f", setting, rise_ps);
      $display("fall_%0d_ps = %.4f", setting, fall_ps);
    end
    $finish;
  end

endmodule
