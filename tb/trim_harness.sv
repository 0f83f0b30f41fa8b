`timescale 1ns/1fs

module trim_harness #(
  parameter int WINDOW  = 256,
  parameter int TIMEOUT = 64
);

  localparam real START_NS   = 3.0;
  localparam int  CASE_LIMIT = 8 * (WINDOW + 4 * TIMEOUT + 32);

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        ring_clk = 1'b0;
  logic        start = 1'b0;
  logic [15:0] target = 16'd0;
  wire  [5:0]  code;
  wire         ring;
  wire         done;
  wire         busy;
  wire  [15:0] count;
  wire         no_ring;

  trim_search #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dut (
    .REF_CLK(ref_clk), .RST_N(rst_n), .RING_CLK(ring_clk), .START(start),
    .TARGET(target), .FUSE_CODE(6'd0), .TRIM(1'b1),
    .CODE(code), .RING(ring), .DONE(done), .BUSY(busy), .COUNT(count),
    .NO_RING(no_ring)
  );

  // SETTINGS
  real    ref_half_ns;
  real    ring_half_ns [0:63];
  bit     known [0:63];
  string  table_path;
  integer goal;
  real    fref;

  task automatic stop(input string message);
    $display("error = %s", message);
    $finish;
  endtask

  task automatic read_table();
    integer handle;
    integer fields;
    integer entry;
    real    hz;

    foreach (known[c])
      known[c] = 1'b0;
    handle = $fopen(table_path, "r");
    if (handle == 0)
      stop({"cannot open ", table_path});
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%d %f\n", entry, hz);
      if (fields == 2 && entry >= 0 && entry < 64 && hz > 0.0) begin
        known[entry]        = 1'b1;
        ring_half_ns[entry] = 0.5e9 / hz;
      end else if (fields > 0 || !$feof(handle)) begin
        stop("unreadable table line");
      end
    end
    $fclose(handle);
  endtask

  initial begin
    if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("target=%d", goal) ||
        !$value$plusargs("fref=%f", fref) || fref <= 0.0)
      stop("missing +table, +target or +fref");
    ref_half_ns = 0.5e9 / fref;
    read_table();
  end

  initial begin
    #0.37;
    forever #(ref_half_ns) ref_clk = ~ref_clk;
  end

  // RING MODEL
  // The ring holds still on a code that has no frequency yet, and the check
  // below stops the run on the next reference edge.
  wire ring_on = ring === 1'b1;
  real anchor;
  real half;
  real next_edge;
  longint edges;

  initial forever begin
    wait (ring_on);
    #(START_NS);
    half = 0.0;
    while (ring_on) begin
      if (!known[code]) begin
        @(code or ring_on);
        half = 0.0;
      end else begin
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
    end
    ring_clk = 1'b0;
  end

  // RECORD
  integer visits = 0;
  string  visit_text = "";
  string  count_text = "";

  always @(posedge dut.window_req) begin
    visits++;
    visit_text = {visit_text, $sformatf(" %0d", code)};
  end

  always @(posedge ref_clk) begin
    if (rst_n === 1'b1 && dut.state == dut.STEP)
      count_text = {count_text, $sformatf(" %0d", count)};
    if (ring === 1'b1 && !known[code]) begin
      $display("need = %0d", code);
      $finish;
    end
  end

  // SEARCH
  initial begin : search
    integer cycles;

    #0;
    target = 16'(goal);
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    start <= 1'b1;
    repeat (4) @(posedge ref_clk);
    start <= 1'b0;

    cycles = 0;
    while (done !== 1'b1 && cycles < CASE_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (done !== 1'b1)
      stop($sformatf("search did not finish in %0d reference cycles", CASE_LIMIT));
    if (no_ring !== 1'b0)
      stop("ring counter did not respond (NO_RING)");

    $display("code = %0d", code);
    $display("visited =%s", visit_text);
    $display("counts =%s", count_text);
    $display("count = %0d", count);
    $finish;
  end

endmodule
