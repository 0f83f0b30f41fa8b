`timescale 1ns/1fs

module trim_lane #(
  parameter real REF_MHZ = 10.0,
  parameter int  WINDOW  = 256,
  parameter int  TIMEOUT = 64
);

  localparam real REF_HALF_NS = 500.0 / REF_MHZ;
  localparam real WINDOW_NS   = WINDOW * 1000.0 / REF_MHZ;
  localparam real START_NS    = 3.0;   // ring start-up after RING rises
  localparam real T0_PS       = 10.9;  // stage delay model
  localparam real K_PS        = 4075.0;
  localparam int  FUSE        = 21;
  localparam int  CASE_LIMIT  = 8 * (WINDOW + 4 * TIMEOUT + 32);

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        ring_clk = 1'b0;
  logic        start = 1'b0;
  logic [15:0] target = 16'd0;
  logic [5:0]  fuse_code = 6'(FUSE);
  logic        trim = 1'b1;
  wire  [5:0]  code;
  wire         ring;
  wire         done;
  wire         busy;
  wire  [15:0] count;
  wire         no_ring;

  trim_search #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dut (
    .REF_CLK(ref_clk), .RST_N(rst_n), .RING_CLK(ring_clk), .START(start),
    .TARGET(target), .FUSE_CODE(fuse_code), .TRIM(trim),
    .CODE(code), .RING(ring), .DONE(done), .BUSY(busy), .COUNT(count),
    .NO_RING(no_ring)
  );

  // The reference clock runs only while this lane is under test.
  bit active = 1'b0;

  initial begin
    #0.37;
    forever begin
      wait (active);
      #(REF_HALF_NS) ref_clk = ~ref_clk;
    end
  end

  // RING MODEL
  // Every frequency is rounded so that a window holds a whole number of
  // prescaled periods, which makes the expected count exact.
  real    ring_half_ns [0:63];
  integer expected [0:63];
  string  corner = "tt";
  bit     ring_dead = 1'b0;

  function automatic real model_hz(int c, real scale);
    return scale * 1.0e12 / (34.0 * (T0_PS + K_PS / (22.0 + c)));
  endfunction

  task automatic load_corner(string name, real scale);
    corner = name;
    for (int c = 0; c < 64; c++) begin
      expected[c] = $rtoi(model_hz(c, scale) * WINDOW_NS * 1.0e-9 / 4.0 + 0.5);
      ring_half_ns[c] = WINDOW_NS / (8.0 * expected[c]);
    end
  endtask

  wire ring_on = (ring === 1'b1) && !ring_dead;
  real anchor;
  real half;
  real next_edge;
  longint edges;

  // Edge times are taken from an anchor rather than summed, so rounding to
  // the femtosecond grid does not build up over a window.
  initial forever begin
    wait (ring_on);
    #(START_NS);
    half = 0.0;
    while (ring_on) begin
      if (half != ring_half_ns[code]) begin
        anchor = $realtime;
        edges  = 0;
        half   = ring_half_ns[code];
      end
      next_edge = anchor + (edges + 1) * half;
      #(next_edge - $realtime);
      if (ring_on) begin
        ring_clk = ~ring_clk;
        edges++;
      end
    end
    if (ring !== 1'b1)
      ring_clk = 1'b0;
  end

  // MONITORS
  integer failures = 0;
  integer unknown_outputs = 0;
  integer unknown_samples = 0;
  integer window_count = 0;
  integer early_reads = 0;
  integer visits = 0;
  integer visited [0:15];
  integer window_edges = 0;
  integer measure_errors = 0;
  bit     out_of_reset = 1'b0;

  always @(posedge ring_clk)
    if (dut.window_req === 1'b1)
      window_edges++;

  always @(posedge dut.window_req) begin
    window_edges = 0;
    if (visits < 16)
      visited[visits] = code;
    visits++;
  end

  // Sample the counter where a fixed three-cycle wait would have read it.
  always @(negedge dut.window_req) begin : early_read
    logic [15:0] early;
    repeat (3) @(posedge ref_clk);
    early = dut.ring_count;
    do
      @(posedge ref_clk);
    while (rst_n === 1'b1 && dut.state != dut.STEP && dut.state != dut.IDLE);
    if (rst_n === 1'b1 && dut.state == dut.STEP) begin
      window_count++;
      if (early !== count)
        early_reads++;
    end
  end

  // Check every captured count against the table and the bench edge count.
  always @(posedge ref_clk)
    if (rst_n === 1'b1 && dut.state == dut.STEP) begin
      if (count !== 16'(expected[code])) begin
        measure_errors++;
        $display("  code %0d: count %0d, table %0d", code, count, expected[code]);
      end
      if (count > window_edges / 4 + 1 || count + 1 < window_edges / 4) begin
        measure_errors++;
        $display("  code %0d: count %0d, bench edge count %0d / 4", code, count, window_edges);
      end
    end

  always @(negedge ref_clk)
    if (out_of_reset && unknown_ports() != 0) begin
      if (unknown_samples == 0)
        $display("  unknown output at %t: code %b ring %b done %b busy %b count %b no_ring %b",
                 $realtime, code, ring, done, busy, count, no_ring);
      unknown_samples++;
    end

  // HELPERS
  function automatic integer distance(integer a, integer b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic integer rule_code(integer goal);
    integer c = -1;
    for (integer j = 0; j < 64; j++)
      if (expected[j] <= goal)
        c = j;
    if (c < 0)
      c = 0;
    if (c < 63 && distance(expected[c + 1], goal) < distance(expected[c], goal))
      c = c + 1;
    return c;
  endfunction

  function automatic integer best_distance(integer goal);
    integer best = 1 << 30;
    for (integer j = 0; j < 64; j++)
      if (distance(expected[j], goal) < best)
        best = distance(expected[j], goal);
    return best;
  endfunction

  integer want_list [0:15];
  integer want_length;

  task automatic reference_visits(input integer goal);
    integer c = 0;
    integer trial;
    bit     kept = 1'b0;
    want_length = 0;
    for (integer b = 5; b >= 0; b--) begin
      trial = c | (1 << b);
      want_list[want_length++] = trial;
      if (expected[trial] <= goal) begin
        c    = trial;
        kept = 1'b1;
      end
    end
    if (c[0] && c != 63)
      want_list[want_length++] = c + 1;
    else if (!kept)
      want_list[want_length++] = 0;
  endtask

  function automatic string visit_text();
    string text = "";
    for (integer i = 0; i < visits && i < 16; i++)
      text = {text, $sformatf(" %0d", visited[i])};
    return text;
  endfunction

  function automatic integer unknown_ports();
    return $isunknown(code) + $isunknown(ring) + $isunknown(done) +
           $isunknown(busy) + $isunknown(count) + $isunknown(no_ring);
  endfunction

  task automatic check(input bit ok, input string what, inout string errors);
    if (!ok) begin
      failures++;
      errors = {errors, " [", what, "]"};
    end
  endtask

  task automatic report(input string name, input string errors, input string detail);
    $display("%s %4.0f MHz window %0d %s %s:%s", (errors == "") ? "PASS" : "FAIL",
             REF_MHZ, WINDOW, corner, name, detail);
    if (errors != "")
      $display("  failed checks:%s", errors);
  endtask

  // Pulse START and wait for the search to finish, at most CASE_LIMIT cycles.
  task automatic launch(output bit finished, output integer cycles);
    visits = 0;
    measure_errors = 0;
    @(posedge ref_clk);
    start <= 1'b1;
    repeat (4) @(posedge ref_clk);
    start <= 1'b0;
    cycles = 4;
    while (!(done === 1'b1 && busy === 1'b0) && cycles < CASE_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    finished = done === 1'b1 && busy === 1'b0;
    repeat (2) @(posedge ref_clk);
  endtask

  // CASES
  task automatic search_case(input string name, input integer goal);
    string  errors = "";
    integer want;
    bit     finished;
    integer cycles;
    bit     same_path;

    target = 16'(goal);
    want = rule_code(goal);
    reference_visits(goal);
    launch(finished, cycles);

    check(finished, "search did not finish", errors);
    check(no_ring === 1'b0, "NO_RING set", errors);
    check(ring === 1'b0, "RING still high", errors);
    check(code === 6'(want), $sformatf("code %0d, rule gives %0d", code, want), errors);
    check(distance(expected[code], goal) == best_distance(goal), "not the nearest count", errors);
    check(count === 16'(expected[code]), $sformatf("final count %0d, table %0d", count, expected[code]), errors);
    check(visits <= 7, $sformatf("%0d codes visited", visits), errors);
    same_path = visits == want_length;
    for (integer i = 0; i < want_length && i < visits; i++)
      if (visited[i] != want_list[i])
        same_path = 1'b0;
    check(same_path, "visit order differs from the reference", errors);
    check(measure_errors == 0, $sformatf("%0d count mismatches", measure_errors), errors);

    report(name, errors, $sformatf(" target %0d, code %0d (%0d), count %0d, visits%s",
                                   goal, code, want, count, visit_text()));
  endtask

  task automatic tie_case(input string name, input bit odd);
    integer c = 20 + odd;
    while (c < 62 && (expected[c + 1] - expected[c]) % 2 != 0)
      c += 2;
    if ((expected[c + 1] - expected[c]) % 2 != 0) begin
      failures++;
      $display("FAIL %4.0f MHz window %0d %s %s: no even code step found", REF_MHZ, WINDOW, corner, name);
    end else begin
      search_case($sformatf("%s between %0d and %0d", name, c, c + 1), (expected[c] + expected[c + 1]) / 2);
    end
  endtask

  task automatic dead_case(input string name, input integer stall_window);
    string  errors = "";
    bit     finished;
    integer cycles;

    target = 16'(expected[40]);
    if (stall_window == 0) begin
      ring_dead = 1'b1;
      launch(finished, cycles);
    end else begin
      fork
        launch(finished, cycles);
        begin
          wait (visits == stall_window);
          repeat (WINDOW / 2) @(posedge ref_clk);
          ring_dead = 1'b1;
        end
      join
    end

    check(finished, "search did not finish", errors);
    check(no_ring === 1'b1, "NO_RING not set", errors);
    check(count === 16'd0, "count not zero", errors);
    check(code === 6'(FUSE), "code is not the fuse code", errors);
    check(ring === 1'b0, "RING still high", errors);
    report(name, errors, $sformatf(" finished after %0d reference cycles, code %0d, count %0d",
                                   cycles, code, count));
    ring_dead = 1'b0;
  endtask

  task automatic reset_case();
    string  errors = "";
    integer unknown;

    target = 16'(expected[30]);
    visits = 0;
    fork
      begin
        @(posedge ref_clk);
        start <= 1'b1;
        repeat (4) @(posedge ref_clk);
        start <= 1'b0;
      end
      begin
        wait (visits == 2);
        repeat (WINDOW / 3) @(posedge ref_clk);
        #(REF_HALF_NS / 3.0);
        rst_n = 1'b0;
      end
    join
    repeat (3) @(posedge ref_clk);
    check({busy, ring, done, no_ring} === 4'b0000 && count === 16'd0 && code === 6'd0,
          "outputs not at reset values", errors);
    #(REF_HALF_NS / 2.0);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    unknown = unknown_ports();
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d unknown outputs", unknown), errors);
    report("reset during a search", errors, $sformatf(" %0d unknown outputs after release", unknown));
  endtask

  task automatic power_on_case();
    string  errors = "";
    integer unknown;

    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #(REF_HALF_NS / 2.0);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    unknown = unknown_ports();
    unknown_outputs += unknown;
    out_of_reset = 1'b1;
    check(unknown == 0, $sformatf("%0d unknown outputs", unknown), errors);
    check({busy, ring, done, no_ring} === 4'b0000 && count === 16'd0, "outputs not at reset values", errors);
    check(code === 6'd0, "search code not zero", errors);
    report("power-on reset", errors, $sformatf(" %0d unknown outputs after release", unknown));
  endtask

  task automatic fuse_case();
    string  errors = "";
    logic [5:0] search_code = code;

    trim = 1'b0;
    fuse_code = 6'd13;
    #1;
    check(code === 6'd13, "CODE does not follow the fuse code", errors);
    @(posedge ref_clk);
    start <= 1'b1;
    repeat (4) @(posedge ref_clk);
    start <= 1'b0;
    repeat (8) @(posedge ref_clk);
    check(busy === 1'b0 && ring === 1'b0, "search started without TRIM", errors);
    trim = 1'b1;
    #1;
    check(code === search_code, "CODE does not return to the search code", errors);
    fuse_code = 6'(FUSE);
    report("fuse code with TRIM low", errors, $sformatf(" fuse 13, search code %0d", search_code));
  endtask

  task automatic run_all();
    integer c;
    integer step;

    active = 1'b1;
    power_on_case();

    load_corner("tt", 1.0);
    foreach (visited[i])
      visited[i] = 0;
    for (integer i = 0; i < 5; i++) begin
      c = (i == 0) ? 2 : (i == 1) ? 17 : (i == 2) ? 33 : (i == 3) ? 46 : 61;
      step = expected[c + 1] - expected[c];
      search_case($sformatf("on code %0d", c), expected[c]);
      search_case($sformatf("0.3 step above code %0d", c), expected[c] + (3 * step) / 10);
      search_case($sformatf("0.7 step above code %0d", c), expected[c] + (7 * step) / 10);
    end
    search_case("below code 0", expected[0] - 37);
    search_case("zero target", 0);
    search_case("just above code 0", expected[0] + 1);
    search_case("on code 63", expected[63]);
    search_case("just below code 63", expected[63] - 1);
    search_case("above code 63", expected[63] + 55);
    search_case("full-scale target", 65535);
    tie_case("tie, even code", 1'b0);
    tie_case("tie, odd code", 1'b1);

    fuse_case();
    dead_case("dead ring", 0);
    search_case("after a dead ring", expected[25] + 3);
    dead_case("ring stops in window 3", 3);
    search_case("after a stopped ring", expected[50] - 2);
    reset_case();
    search_case("after a reset", expected[9] + 1);

    load_corner("ss", 0.4);
    search_case("below code 0", expected[0] - 20);
    search_case("0.4 step above code 12", expected[12] + (4 * (expected[13] - expected[12])) / 10);
    search_case("0.6 step above code 39", expected[39] + (6 * (expected[40] - expected[39])) / 10);
    search_case("above code 63", expected[63] + 8);

    load_corner("ff", 1.7);
    search_case("below code 0", expected[0] - 100);
    search_case("0.4 step above code 7", expected[7] + (4 * (expected[8] - expected[7])) / 10);
    search_case("0.6 step above code 54", expected[54] + (6 * (expected[55] - expected[54])) / 10);
    search_case("above code 63", expected[63] + 1);

    check_unknown_samples();
    $display("NOTE %4.0f MHz window %0d: a fixed three-cycle wait would have read a running counter in %0d of %0d windows",
             REF_MHZ, WINDOW, early_reads, window_count);
    active = 1'b0;
  endtask

  task automatic check_unknown_samples();
    string errors = "";
    corner = "all corners";
    check(unknown_samples == 0, $sformatf("%0d samples with unknown outputs", unknown_samples), errors);
    report("outputs known after reset", errors, $sformatf(" %0d unknown samples", unknown_samples));
  endtask

endmodule

module trim_search_tb;

  trim_lane #(.REF_MHZ(10.0),  .WINDOW(256))  ref10 ();
  trim_lane #(.REF_MHZ(100.0), .WINDOW(2560)) ref100 ();

  initial begin
    ref10.run_all();
    ref100.run_all();
    $display("unknown_outputs = %0d", ref10.unknown_outputs + ref100.unknown_outputs);
    $display("failures = %0d", ref10.failures + ref100.failures);
    $finish;
  end

  // Simulated-time limit, far beyond the longest expected run.
  initial begin
    #50ms;
    $fatal(1, "simulation limit reached");
  end

endmodule
