// Real-number model of the Anchron deskew cell.
// The pad follows the pin by the delay of the current code, worked out for each edge from the
// latency at code 0, the coarse step of each tap, each tap's boundary offset at the mux and
// the extra delay of each fine stage's slow cell. In self-test the ring clock toggles with a
// period interpolated between the fitted periods at fine codes 0 and 7.
`timescale 1ps/1fs

module anchron_model (input wire in, input wire [5:0] code, input wire pin_en, input wire ring_en,
                      input wire park_b, output wire pad, output wire ring_clk);

  // ring, which a bench may set at any time
  // A period of 0.0 at time 0 means "not set", so a bench that assigns the periods in its own
  // initial block keeps its value whichever initial block runs first.
  real ring_p0_ns = 0.0;
  real ring_p7_ns = 0.0;
  integer ring_edges = 1;
  reg ring_stopped = 1'b0;

  // fitted parameters in ps, index 0 for the pin's rising edge and 1 for its falling edge
  real latency_ps [0:1];
  real coarse_ps [0:1][1:7];
  real boundary_ps [0:1][1:7];
  real fast_ps [0:1][0:6];
  real slow_ps [0:1][0:6];
  real period_0_ns, period_7_ns, ring_start_ns;

  localparam integer PARAMETERS = 3 + 2 * (1 + 7 + 7 + 7 + 7);

  // These defaults come from an earlier circuit and do not match the present cells, so a
  // bench must always give a parameter file.
  initial begin : defaults
    integer falling, index;
    latency_ps[0] = 2524.8;
    latency_ps[1] = 2551.8;
    for (falling = 0; falling < 2; falling = falling + 1) begin
      for (index = 1; index <= 7; index = index + 1) begin
        coarse_ps[falling][index] = falling ? 55.0 : 55.3;
        boundary_ps[falling][index] = 0.0;
      end
      for (index = 0; index <= 6; index = index + 1) begin
        fast_ps[falling][index] = falling ? 71.0 : 72.9;
        slow_ps[falling][index] = falling ? 77.7 : 80.0;
      end
    end
    period_0_ns = 3.655;
    period_7_ns = 3.750;
    ring_start_ns = 0.173;

    read_parameters;
    if (ring_p0_ns == 0.0) ring_p0_ns = period_0_ns;
    if (ring_p7_ns == 0.0) ring_p7_ns = period_7_ns;
  end

  // parameter file
  // Every line is "name value", and a file must give every parameter exactly once. Names carry
  // the pin's edge and an index, for example coarse_rise_ps_3 or slow_fall_ps_0.
  task read_parameters;
    reg [8*1024-1:0] path;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name;
    reg [PARAMETERS-1:0] seen;
    real value;
    integer file, count, number, id;
    begin
      if ($value$plusargs("anchron_params=%s", path)) begin
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "anchron_model: can't open %0s", path);
        seen = 0;
        number = 0;
        while (!$feof(file)) begin
          line = 0;
          name = 0;
          count = $fgets(line, file);
          number = number + 1;
          if (count > 0) count = $sscanf(line, "%s %f", name, value);
          if (count == 1 || count > 2)
            $fatal(1, "anchron_model: %0s line %0d is not 'name value'", path, number);
          if (count == 2) begin
            id = assign_parameter(name, value);
            if (id < 0)
              $fatal(1, "anchron_model: %0s line %0d: unknown parameter %0s", path, number, name);
            if (seen[id])
              $fatal(1, "anchron_model: %0s line %0d: %0s given twice", path, number, name);
            seen[id] = 1'b1;
          end
        end
        $fclose(file);
        if (seen !== {PARAMETERS{1'b1}})
          $fatal(1, "anchron_model: %0s lacks %0d of %0d parameters", path,
                 PARAMETERS - $countones(seen), PARAMETERS);
      end
    end
  endtask

  // sets the parameter and returns its number, or -1 for an unknown name
  function integer assign_parameter (input [8*64-1:0] name, input real value);
    reg [8*64-1:0] key;
    reg [8*4-1:0] sense;
    integer falling, index, id;
    begin
      assign_parameter = -1;
      if (name == "ring_p0_ns") begin period_0_ns = value; assign_parameter = 0; end
      if (name == "ring_p7_ns") begin period_7_ns = value; assign_parameter = 1; end
      if (name == "ring_start_ns") begin ring_start_ns = value; assign_parameter = 2; end
      id = 3;
      for (falling = 0; falling < 2; falling = falling + 1) begin
        sense = falling ? "fall" : "rise";
        $sformat(key, "latency_%0s_ps", sense);
        if (name == key) begin latency_ps[falling] = value; assign_parameter = id; end
        id = id + 1;
        for (index = 1; index <= 7; index = index + 1) begin
          $sformat(key, "coarse_%0s_ps_%0d", sense, index);
          if (name == key) begin coarse_ps[falling][index] = value; assign_parameter = id; end
          $sformat(key, "boundary_%0s_ps_%0d", sense, index);
          if (name == key) begin boundary_ps[falling][index] = value; assign_parameter = id + 1; end
          id = id + 2;
        end
        for (index = 0; index <= 6; index = index + 1) begin
          $sformat(key, "fast_%0s_ps_%0d", sense, index);
          if (name == key) begin fast_ps[falling][index] = value; assign_parameter = id; end
          $sformat(key, "slow_%0s_ps_%0d", sense, index);
          if (name == key) begin slow_ps[falling][index] = value; assign_parameter = id + 1; end
          id = id + 2;
        end
      end
    end
  endfunction

  // delay of a code
  // A tap adds the coarse steps up to it and its own offset at the mux. Fine stage k takes its
  // slow cell when the fine code exceeds k. Stage 7 is always fast, so it stays in the latency.
  function real delay_ps (input [5:0] setting, input integer falling);
    integer tap, fine, index;
    begin
      tap = setting[5:3];
      fine = setting[2:0];
      delay_ps = latency_ps[falling];
      for (index = 1; index <= tap; index = index + 1)
        delay_ps = delay_ps + coarse_ps[falling][index];
      if (tap > 0)
        delay_ps = delay_ps + boundary_ps[falling][tap];
      for (index = 0; index < fine; index = index + 1)
        delay_ps = delay_ps + slow_ps[falling][index] - fast_ps[falling][index];
    end
  endfunction

  // ring
  // The ring runs while ring_en is high and pin_en low. Both high is no mode of the cell,
  // so the ring clock is unknown then.
  wire ring_run = ring_en === 1'b1 && pin_en === 1'b0;
  wire ring_bad = ring_en !== 1'b0 && pin_en !== 1'b0;
  reg ring_level = 1'b1;
  reg [2:0] coarse_at_start;

  function real half_period_ps (input [2:0] fine);
    begin
      half_period_ps = 1000.0 * (ring_p0_ns + (ring_p7_ns - ring_p0_ns) * fine / 7.0)
                       / (2.0 * ring_edges);
    end
  endfunction

  always begin : ring
    @(posedge ring_run);
    coarse_at_start = code[5:3];
    #(1000.0 * ring_start_ns);
    forever begin
      if (!ring_stopped && ring_edges > 0 && ring_p0_ns > 0.0 && ring_p7_ns > 0.0) begin
        ring_level = ~ring_level;
        #(half_period_ps(code[2:0]));
      end else begin
        @(ring_stopped or ring_edges or ring_p0_ns or ring_p7_ns);
      end
    end
  end

  // the ring clock rests high
  always @(negedge ring_run) begin
    disable ring;
    ring_level = 1'b1;
  end

  // A tap moved while the ring runs can leave three edges in the loop.
  always @(code[5:3])
    if (ring_run && code[5:3] !== coarse_at_start)
      $display("anchron_model: %0t: coarse code changed while the ring runs", $realtime);

  assign ring_clk = ring_bad ? 1'bx : ring_level;

  // pin path
  // Every edge is scheduled with the delay of the code it enters under, and none is dropped.
  wire line = pin_en & in;
  reg path = 1'b0;

  always @(line) begin
    if (line === 1'b1) path <= #(delay_ps(code, 0)) 1'b1;
    else if (line === 1'b0) path <= #(delay_ps(code, 1)) 1'b0;
    else path <= 1'bx;
  end

  // With park_b high in ring mode the pad would toggle with the loop.
  assign pad = park_b === 1'b0 ? 1'b1
             : park_b !== 1'b1 ? 1'bx
             : ring_run ? ring_level
             : path;

endmodule
