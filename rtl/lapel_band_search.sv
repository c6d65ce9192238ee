`timescale 1ps / 1ps

module lapel_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        enable,
    input  logic [12:0] target,
    output logic [3:0]  band,
    output logic        done,
    output logic        fail
);

  // The oscillator's control node settles with a time constant of about 27 ns after a band
  // change, and reads within 0.3 MHz after 100 ns. Each count waits 32 reference cycles
  // (256 ns) so that the settling error stays far below one count (7.8 MHz).
  localparam int SettleCycles = 32;
  localparam int WindowCycles = 256;

  // Residuals are in sixteenths of a count (0.49 MHz). Half a band step is taken as 0.6% of
  // 3.2 GHz (19 MHz).
  localparam logic signed [15:0] HalfStep = 16'sd39;

  // An edge band fails when its shortfall exceeds the least reach less one count, because the
  // count can read a whole count off with the window's phase. A target left unflagged is then
  // inside the edge band's reach at every corner, and no loop is left pinned inside the lock
  // detector's bound. The least reach of any band over the corners is 33.48 MHz up (68) and
  // 32.72 MHz down (67), both at slow, each rounded down to a sixteenth.
  localparam logic signed [15:0] OneCount = 16'sd16;
  localparam logic signed [15:0] UpShortfallLimit = 16'sd68 - OneCount;
  localparam logic signed [15:0] DownShortfallLimit = 16'sd67 - OneCount;

  // A search that has abandoned this many windows flags a failure, so that a reference that
  // keeps dropping edges, or a divider over 250 MHz, cannot hold it for ever.
  localparam int RetryLimit = 15;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    COLLECT,
    DECIDE,
    DONE
  } state_t;

  state_t             state;
  logic [8:0]         timer;
  logic [1:0]         bit_index;
  logic               window;
  logic               window_seen;
  logic [9:0]         measured;
  logic               edge_check;
  logic signed [15:0] upper_residual;
  logic [3:0]         retries;

  // reference activity
  logic reference_toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reference_toggle <= 1'b0;
    else reference_toggle <= !reference_toggle;
  end

  // divider domain count
  // A reference that misses an edge freezes the window's timer while the count runs on, so a
  // window with a gap is marked and counted again. The mark is set by two divider cycles in a
  // row that see no reference edge. Every gap of three divider cycles or more sets it (1.6 to
  // 2.1 reference periods with the divider at 240 to 178 MHz), and a running reference never
  // does while the divider stays under 250 MHz, where a period spans under two divider cycles.
  logic [1:0] window_sync;
  logic       window_last;
  logic [9:0] count;
  logic [1:0] toggle_sync;
  logic       toggle_last;
  logic       toggle_quiet;
  logic       reference_gap;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_sync   <= 2'b00;
      window_last   <= 1'b0;
      count         <= 10'd0;
      toggle_sync   <= 2'b00;
      toggle_last   <= 1'b0;
      toggle_quiet  <= 1'b0;
      reference_gap <= 1'b0;
    end else begin
      window_sync  <= {window_sync[0], window};
      window_last  <= window_sync[1];
      toggle_sync  <= {toggle_sync[0], reference_toggle};
      toggle_last  <= toggle_sync[1];
      toggle_quiet <= toggle_sync[1] == toggle_last;

      if (window_sync[1] && !window_last) count <= 10'd1;
      else if (window_sync[1] && count != 10'h3ff) count <= count + 10'd1;

      if (window_sync[1] && !window_last) reference_gap <= 1'b0;
      else if (window_sync[1] && toggle_quiet && toggle_sync[1] == toggle_last) reference_gap <= 1'b1;
    end
  end

  // window acknowledge
  // The count is held once the acknowledge has fallen, so it is read as a settled value.
  logic [1:0] ack_sync;
  logic       ack;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ack_sync <= 2'b00;
    else ack_sync <= {ack_sync[0], window_sync[1]};
  end

  assign ack = ack_sync[1];

  // residual of the last count
  logic signed [15:0] residual;
  logic               above;

  assign residual = $signed({2'b00, measured, 4'b0000}) - $signed({3'b000, target});
  assign above    = residual > 16'sd0;

  // search on a frequency rank
  // Each bank bit switches capacitance in, so band 0 is the fastest. The search counts up in
  // frequency, and the bank takes the inverted rank.
  logic [3:0] rank;

  assign band = ~rank;

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= 9'd0;
      bit_index      <= 2'd3;
      rank           <= 4'd8;
      window         <= 1'b0;
      window_seen    <= 1'b0;
      measured       <= 10'd0;
      edge_check     <= 1'b0;
      upper_residual <= 16'sd0;
      retries        <= 4'd0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!enable) begin
      state  <= IDLE;
      window <= 1'b0;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          rank       <= 4'd8;
          bit_index  <= 2'd3;
          edge_check <= 1'b0;
          retries    <= 4'd0;
          fail       <= 1'b0;
          timer      <= 9'd0;
          state      <= SETTLE;
        end

        // a new window starts only once the last one has been acknowledged down
        SETTLE: begin
          if (timer != 9'(SettleCycles - 1)) begin
            timer <= timer + 9'd1;
          end else if (!ack) begin
            timer       <= 9'd0;
            window      <= 1'b1;
            window_seen <= 1'b0;
            state       <= COUNT;
          end
        end

        COUNT: begin
          timer <= timer + 9'd1;
          if (ack) window_seen <= 1'b1;
          if (timer == 9'(WindowCycles - 1)) begin
            window <= 1'b0;
            state  <= COLLECT;
          end
        end

        // a divider that never acknowledged the window counts as no cycles
        COLLECT: begin
          if (ack) begin
            window_seen <= 1'b1;
          end else if (window_seen && reference_gap) begin
            timer   <= 9'd0;
            retries <= retries + 4'd1;
            if (retries == 4'(RetryLimit)) begin
              fail  <= 1'b1;
              state <= DONE;
            end else begin
              state <= SETTLE;
            end
          end else begin
            measured <= window_seen ? count : 10'd0;
            state    <= DECIDE;
          end
        end

        DECIDE: begin
          timer <= 9'd0;
          state <= DONE;
          if (edge_check) begin
            // rank 0 measured after rank 1 came out more than half a step fast
            if (above) fail <= residual > DownShortfallLimit;
            else if (-residual > upper_residual) rank <= 4'd1;
          end else if (bit_index != 2'd0) begin
            if (above) rank[bit_index] <= 1'b0;
            rank[bit_index - 2'd1] <= 1'b1;
            bit_index <= bit_index - 2'd1;
            state     <= SETTLE;
          end else if (above && residual >= HalfStep) begin
            if (rank == 4'd1) begin
              upper_residual <= residual;
              edge_check     <= 1'b1;
              rank           <= 4'd0;
              state          <= SETTLE;
            end else begin
              rank <= rank - 4'd1;
            end
          end else if (!above && rank == 4'd15) begin
            fail <= -residual > UpShortfallLimit;
          end else if (!above && -residual > HalfStep) begin
            rank <= rank + 4'd1;
          end
        end

        DONE: done <= 1'b1;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
