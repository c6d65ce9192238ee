`timescale 1ps / 1ps

module lapel_mash111 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  channel_integer,
    input  logic [19:0] channel_fraction,
    output logic [3:0]  p
);

  logic [9:0]  low1, low2, low3;
  logic [9:0]  high1, high2, high3;
  logic [9:0]  fraction_high;
  logic        low_carry1, low_carry2, low_carry3;
  logic        carry1, carry2, carry3;
  logic [1:0]  carry1_delay;
  logic [1:0]  carry2_delay;
  logic [1:0]  carry3_delay;
  logic [22:0] lfsr;

  logic [10:0] low_sum1, low_sum2, low_sum3;
  logic [10:0] high_sum1, high_sum2, high_sum3;
  logic        dither;

  assign dither = lfsr[22];

  // pipelined accumulators, each split in two halves
  // Each stage adds the previous stage's registered residue. The upper half of every residue is
  // added one cycle after its lower half, with the lower half's registered carry and the
  // fraction's upper half delayed to match, so that only a 10-bit adder lies between flops.
  // Every carry then leaves one cycle later than from whole 20-bit accumulators, and the
  // cancellation network below carries the matching delays.
  assign low_sum1  = {1'b0, low1} + {1'b0, channel_fraction[9:0]} + {10'd0, dither};
  assign low_sum2  = {1'b0, low2} + {1'b0, low1};
  assign low_sum3  = {1'b0, low3} + {1'b0, low2};
  assign high_sum1 = {1'b0, high1} + {1'b0, fraction_high} + {10'd0, low_carry1};
  assign high_sum2 = {1'b0, high2} + {1'b0, high1} + {10'd0, low_carry2};
  assign high_sum3 = {1'b0, high3} + {1'b0, high2} + {10'd0, low_carry3};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low1 <= '0;
      low2 <= '0;
      low3 <= '0;
      high1 <= '0;
      high2 <= '0;
      high3 <= '0;
      fraction_high <= '0;
      low_carry1 <= 1'b0;
      low_carry2 <= 1'b0;
      low_carry3 <= 1'b0;
      carry1 <= 1'b0;
      carry2 <= 1'b0;
      carry3 <= 1'b0;
      carry1_delay <= '0;
      carry2_delay <= '0;
      carry3_delay <= '0;
      lfsr <= 23'd1;
    end else begin
      low1 <= low_sum1[9:0];
      low2 <= low_sum2[9:0];
      low3 <= low_sum3[9:0];
      high1 <= high_sum1[9:0];
      high2 <= high_sum2[9:0];
      high3 <= high_sum3[9:0];
      fraction_high <= channel_fraction[19:10];
      low_carry1 <= low_sum1[10];
      low_carry2 <= low_sum2[10];
      low_carry3 <= low_sum3[10];
      carry1 <= high_sum1[10];
      carry2 <= high_sum2[10];
      carry3 <= high_sum3[10];
      carry1_delay <= {carry1_delay[0], carry1};
      carry2_delay <= {carry2_delay[0], carry2};
      carry3_delay <= {carry3_delay[0], carry3};
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end
  end

  // noise cancellation
  // y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], which spans -3 to +4
  // The sum is registered from the carries' next values, on the same edge as the carries, so
  // that only the channel integer's add lies between a flop and p.
  logic signed [3:0] offset;
  logic signed [3:0] offset_next;
  logic signed [6:0] ratio;

  assign offset_next = $signed({3'b000, carry1_delay[0]})
                     + $signed({3'b000, carry2}) - $signed({3'b000, carry2_delay[0]})
                     + $signed({3'b000, high_sum3[10]}) - $signed({2'b00, carry3, 1'b0})
                     + $signed({3'b000, carry3_delay[0]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) offset <= 4'sd0;
    else offset <= offset_next;
  end

  assign ratio = $signed({2'b00, channel_integer}) + 7'(offset);
  assign p = 4'(ratio - 7'sd16);

endmodule
