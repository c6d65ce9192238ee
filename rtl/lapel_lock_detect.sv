`timescale 1ps / 1ps

module lapel_lock_detect (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic enable,
    output logic locked,
    output logic lock_status,
    output logic divider_stopped
);

  // A loop pinned 10 MHz off slips one divider cycle in about 320 reference cycles, so it
  // reaches a difference of two within 640 cycles of any restart. Lock needs 768 quiet cycles
  // so that such a loop never reads as locked. A window of W cycles lets a loop pinned under
  // 2 f_vco / W off read as locked for a while, 7.4 to 9.7 MHz over the edge bands (2.85 to
  // 3.72 GHz) for W = 768. The band search flags every target that could leave a loop pinned
  // inside that bound.
  localparam int LockCycles = 768;
  localparam int ReferenceQuietCycles = 4;
  localparam int DividerQuietCycles = 16;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  // reference edges, Gray coded
  logic [3:0] ref_count;
  logic [3:0] ref_count_next;
  logic [3:0] ref_gray;

  assign ref_count_next = ref_count + 4'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= 4'd0;
      ref_gray  <= 4'd0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end
  end

  // enable into the divider domain
  // Clearing is asynchronous so that the detector lets go even with the divider stopped.
  logic [1:0] run_sync;
  logic       running;

  always_ff @(posedge div_clk or negedge enable) begin
    if (!enable) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};
  end

  assign running = run_sync[1];

  // reference minus divider edges
  logic [3:0]        gray_meta;
  logic [3:0]        gray_sync;
  logic [3:0]        ref_seen;
  logic [3:0]        ref_previous;
  logic [3:0]        ref_delta;
  logic [1:0]        prime;
  logic signed [5:0] difference;
  logic signed [3:0] difference_held;
  logic signed [5:0] difference_next;
  logic [9:0]        window;
  logic [3:0]        window_step;
  logic [10:0]       window_next;
  logic [10:0]       window_left;
  logic [2:0]        quiet;
  logic              outside;
  logic              reference_stopped;
  logic              lost;

  assign ref_seen          = gray_to_binary(gray_sync);
  assign ref_delta         = ref_seen - ref_previous;
  assign difference_next   = difference + $signed({2'b00, ref_delta}) - 6'sd1;
  assign outside           = difference_next > 6'sd1 || difference_next < -6'sd1;
  assign reference_stopped = ref_delta == 4'd0 && quiet >= 3'(ReferenceQuietCycles - 1);
  assign window_next       = {1'b0, window} + {7'd0, window_step};

  // The window holds the reference edges up to the last cycle but one, and window_step those of
  // the last cycle, so that the window's add starts from flops. The window stays below
  // LockCycles, so the lock test compares the new edges with the cycles left. The difference
  // stays within the excursion limit, so four bits hold it.
  assign window_left = 11'(LockCycles) - window_next;
  assign difference  = 6'(difference_held);

  always_ff @(posedge div_clk or negedge running) begin
    if (!running) begin
      gray_meta    <= 4'd0;
      gray_sync    <= 4'd0;
      ref_previous <= 4'd0;
      prime        <= 2'd0;
      difference_held <= 4'sd0;
      window       <= 10'd0;
      window_step  <= 4'd0;
      quiet        <= 3'd0;
      locked       <= 1'b0;
      lock_status  <= 1'b0;
      lost         <= 1'b0;
    end else begin
      gray_meta    <= ref_gray;
      gray_sync    <= gray_meta;
      ref_previous <= ref_seen;

      // the first counts after release come from the cleared synchroniser
      if (prime != 2'd3) begin
        prime <= prime + 2'd1;
      end else begin
        if (ref_delta != 4'd0) quiet <= 3'd0;
        else if (quiet != 3'd7) quiet <= quiet + 3'd1;

        // before lock an excursion restarts the count around the new phase, after lock it is
        // a loss that holds until the loop is released again
        if (locked) begin
          if (outside || reference_stopped) begin
            locked      <= 1'b0;
            lock_status <= 1'b0;
            lost        <= 1'b1;
          end else begin
            difference_held <= 4'(difference_next);
          end
        end else if (!lost) begin
          if (outside || reference_stopped) begin
            difference_held <= 4'sd0;
            window          <= 10'd0;
            window_step     <= 4'd0;
          end else begin
            difference_held <= 4'(difference_next);
            if ({7'd0, ref_delta} >= window_left) begin
              locked      <= 1'b1;
              lock_status <= 1'b1;
            end else begin
              window      <= window_next[9:0];
              window_step <= ref_delta;
            end
          end
        end
      end
    end
  end

  // divider activity, seen from the reference domain
  logic [1:0] div_gray;
  logic [1:0] div_meta;
  logic [1:0] div_sync;
  logic [1:0] div_last;
  logic [4:0] div_quiet;

  always_ff @(posedge div_clk or negedge running) begin
    if (!running) div_gray <= 2'b00;
    else div_gray <= {div_gray[0], !div_gray[1]};
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      div_meta  <= 2'b00;
      div_sync  <= 2'b00;
      div_last  <= 2'b00;
      div_quiet <= 5'd0;
    end else begin
      div_meta <= div_gray;
      div_sync <= div_meta;
      div_last <= div_sync;
      if (div_sync != div_last) div_quiet <= 5'd0;
      else if (div_quiet != 5'(DividerQuietCycles)) div_quiet <= div_quiet + 5'd1;
    end
  end

  assign divider_stopped = div_quiet == 5'(DividerQuietCycles);

endmodule
