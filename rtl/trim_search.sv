// Ring-count search that trims the delay-line code of hazel-pulse.
module trim_search #(
  parameter int WINDOW  = 256,  // reference cycles per count window
  parameter int TIMEOUT = 64    // reference cycles allowed for each handshake step
) (
  input  logic        REF_CLK,
  input  logic        RST_N,
  input  logic        RING_CLK,
  input  logic        START,
  input  logic [15:0] TARGET,
  input  logic [5:0]  FUSE_CODE,
  input  logic        TRIM,
  output logic [5:0]  CODE,
  output logic        RING,
  output logic        DONE,
  output logic        BUSY,
  output logic [15:0] COUNT,
  output logic        NO_RING
);

  localparam int TIMER_MAX  = (WINDOW > TIMEOUT) ? WINDOW : TIMEOUT;
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] QUIET  = 3'd1;  // both acknowledges low
  localparam logic [2:0] CLEAR  = 3'd2;
  localparam logic [2:0] OPEN   = 3'd3;  // count window
  localparam logic [2:0] STOP   = 3'd4;
  localparam logic [2:0] STEP   = 3'd5;
  localparam logic [2:0] DECIDE = 3'd6;

  // RESET SYNCHRONISERS
  logic [1:0] ref_reset_sync;
  logic [1:0] ring_reset_sync;

  always_ff @(posedge REF_CLK or negedge RST_N)
    if (!RST_N) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge RING_CLK or negedge RST_N)
    if (!RST_N) ring_reset_sync <= 2'b00;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  wire ref_rst_n  = ref_reset_sync[1];
  wire ring_rst_n = ring_reset_sync[1];

  // PRESCALER
  // A two-flop Johnson counter divides by four with only an inverter in the
  // loop, which is what lets it close timing at the fastest ring.
  logic [1:0] prescale;

  always_ff @(posedge RING_CLK or negedge ring_rst_n)
    if (!ring_rst_n) prescale <= 2'b00;
    else             prescale <= {prescale[0], ~prescale[1]};

  wire count_clk = prescale[1];

  // RING COUNTER
  logic        clear_req;
  logic        window_req;
  logic [1:0]  clear_sync;
  logic [1:0]  window_sync;
  logic        clear_ack;
  logic        run_ack;
  logic [15:0] ring_count;

  // The acknowledges are registered beside the counter, so the count is
  // already cleared when clear_ack rises and already frozen when run_ack falls.
  always_ff @(posedge count_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      clear_sync  <= 2'b00;
      window_sync <= 2'b00;
      clear_ack   <= 1'b0;
      run_ack     <= 1'b0;
      ring_count  <= '0;
    end else begin
      clear_sync  <= {clear_sync[0], clear_req};
      window_sync <= {window_sync[0], window_req};
      clear_ack   <= clear_sync[1];
      run_ack     <= window_sync[1];
      if (clear_sync[1])
        ring_count <= '0;
      else if (window_sync[1] && ring_count != 16'hFFFF)
        ring_count <= ring_count + 16'd1;
    end

  // ACKNOWLEDGE AND START SYNCHRONISERS
  logic [1:0] clear_ack_sync;
  logic [1:0] run_ack_sync;
  logic [2:0] start_sync;

  always_ff @(posedge REF_CLK or negedge ref_rst_n)
    if (!ref_rst_n) begin
      clear_ack_sync <= 2'b00;
      run_ack_sync   <= 2'b00;
      start_sync     <= 3'b000;
    end else begin
      clear_ack_sync <= {clear_ack_sync[0], clear_ack};
      run_ack_sync   <= {run_ack_sync[0], run_ack};
      start_sync     <= {start_sync[1:0], START};
    end

  wire cleared    = clear_ack_sync[1];
  wire running    = run_ack_sync[1];
  wire start_edge = start_sync[1] & ~start_sync[2];

  // DISTANCES TO TARGET
  logic [15:0] low_count;   // count at the candidate code
  logic [15:0] high_count;  // count at the candidate code plus one
  logic [15:0] low_distance;
  logic [15:0] high_distance;

  always_comb begin
    low_distance  = (low_count >= TARGET)  ? low_count - TARGET  : TARGET - low_count;
    high_distance = (high_count >= TARGET) ? high_count - TARGET : TARGET - high_count;
  end

  // SEARCH CONTROL
  logic [2:0]            state;
  logic [TIMER_BITS-1:0] timer;
  logic [5:0]            code;
  logic [5:0]            probe;      // bit under test
  logic                  armed;      // counter cleared for the next window
  logic                  seen;       // run_ack observed during the window
  logic                  any_kept;
  logic                  last_step;  // seventh measurement

  wire keep       = COUNT <= TARGET;
  wire window_end = timer == TIMER_BITS'(WINDOW - 1);
  wire waiting    = (state == QUIET && (cleared || running)) ||
                    (state == CLEAR && !cleared) ||
                    (state == STOP && running);
  wire stalled    = (waiting && timer == TIMER_BITS'(TIMEOUT - 1)) ||
                    (state == OPEN && window_end && !seen && !running);

  always_ff @(posedge REF_CLK or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      code       <= '0;
      probe      <= '0;
      armed      <= 1'b0;
      seen       <= 1'b0;
      any_kept   <= 1'b0;
      last_step  <= 1'b0;
      low_count  <= '0;
      high_count <= '0;
      clear_req  <= 1'b0;
      window_req <= 1'b0;
      RING       <= 1'b0;
      BUSY       <= 1'b0;
      DONE       <= 1'b0;
      NO_RING    <= 1'b0;
      COUNT      <= '0;
    end else begin
      timer <= timer + 1'b1;

      case (state)
        IDLE:
          if (start_edge && TRIM) begin
            state     <= QUIET;
            timer     <= '0;
            code      <= 6'b100000;
            probe     <= 6'b100000;
            armed     <= 1'b0;
            any_kept  <= 1'b0;
            last_step <= 1'b0;
            RING      <= 1'b1;
            BUSY      <= 1'b1;
            DONE      <= 1'b0;
            NO_RING   <= 1'b0;
          end

        QUIET:
          if (!cleared && !running) begin
            timer <= '0;
            if (armed) begin
              state      <= OPEN;
              seen       <= 1'b0;
              window_req <= 1'b1;
            end else begin
              state     <= CLEAR;
              clear_req <= 1'b1;
            end
          end

        CLEAR:
          if (cleared) begin
            state     <= QUIET;
            timer     <= '0;
            armed     <= 1'b1;
            clear_req <= 1'b0;
          end

        OPEN: begin
          if (running)
            seen <= 1'b1;
          if (window_end) begin
            state      <= STOP;
            timer      <= '0;
            window_req <= 1'b0;
          end
        end

        // The ring counter has stopped once run_ack is seen low, so the
        // multi-bit count is stable and is sampled without a synchroniser.
        STOP:
          if (!running) begin
            state <= STEP;
            armed <= 1'b0;
            COUNT <= ring_count;
          end

        STEP: begin
          state <= QUIET;
          timer <= '0;
          if (last_step) begin
            state <= DECIDE;
            if (code == 6'd0) begin
              low_count <= COUNT;
            end else begin
              high_count <= COUNT;
              code       <= code - 6'd1;
            end
          end else begin
            if (keep) begin
              low_count <= COUNT;
              any_kept  <= 1'b1;
            end else begin
              high_count <= COUNT;
            end

            if (!probe[0]) begin
              probe <= probe >> 1;
              code  <= (keep ? code : code & ~probe) | (probe >> 1);
            end else if (keep) begin
              if (code == 6'd63) begin
                state <= DECIDE;
              end else begin
                code      <= code + 6'd1;
                last_step <= 1'b1;
              end
            end else if (!any_kept) begin
              code      <= 6'd0;
              last_step <= 1'b1;
            end else begin
              state <= DECIDE;
              code  <= code & 6'b111110;
            end
          end
        end

        DECIDE: begin
          state <= IDLE;
          RING  <= 1'b0;
          BUSY  <= 1'b0;
          DONE  <= 1'b1;
          if (code != 6'd63 && high_distance < low_distance) begin
            code  <= code + 6'd1;
            COUNT <= high_count;
          end else begin
            COUNT <= low_count;
          end
        end

        default:
          state <= IDLE;
      endcase

      // DEAD RING
      // A handshake that stalls, or a window in which the counter never ran,
      // ends the search with a zero count and falls back to the fuse code.
      if (stalled) begin
        state      <= IDLE;
        code       <= FUSE_CODE;
        clear_req  <= 1'b0;
        window_req <= 1'b0;
        RING       <= 1'b0;
        BUSY       <= 1'b0;
        DONE       <= 1'b1;
        NO_RING    <= 1'b1;
        COUNT      <= '0;
      end
    end

  assign CODE = TRIM ? code : FUSE_CODE;

endmodule
