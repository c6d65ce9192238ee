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

  // 10-bit add as two 5-bit ripple blocks, the upper block worked out for both carries
  // It is written in gates so that synthesis keeps the carry select rather than one long ripple.
  function automatic logic [10:0] add_half(input logic [9:0] a, input logic [9:0] b, input logic carry_in);
    logic [4:0] low_sum;
    logic [4:0] upper_sum_clear;
    logic [4:0] upper_sum_set;
    logic       carry;
    logic       carry_clear;
    logic       carry_set;
    carry       = carry_in;
    carry_clear = 1'b0;
    carry_set   = 1'b1;
    for (int index = 0; index < 5; index++) begin
      low_sum[index]         = a[index] ^ b[index] ^ carry;
      carry                  = (a[index] & b[index]) | (carry & (a[index] ^ b[index]));
      upper_sum_clear[index] = a[index+5] ^ b[index+5] ^ carry_clear;
      carry_clear            = (a[index+5] & b[index+5]) | (carry_clear & (a[index+5] ^ b[index+5]));
      upper_sum_set[index]   = a[index+5] ^ b[index+5] ^ carry_set;
      carry_set              = (a[index+5] & b[index+5]) | (carry_set & (a[index+5] ^ b[index+5]));
    end
    return carry ? {carry_set, upper_sum_set, low_sum} : {carry_clear, upper_sum_clear, low_sum};
  endfunction

  // pipelined accumulators, each split in two halves
  // Each stage adds the previous stage's registered residue. The upper half of every residue is
  // added one cycle after its lower half, with the lower half's registered carry and the
  // fraction's upper half delayed to match, so that only a 10-bit adder lies between flops.
  // Every carry then leaves one cycle later than from whole 20-bit accumulators, and the
  // cancellation network below carries the matching delays.
  assign low_sum1  = add_half(low1, channel_fraction[9:0], dither);
  assign low_sum2  = add_half(low2, low1, 1'b0);
  assign low_sum3  = add_half(low3, low2, 1'b0);
  assign high_sum1 = add_half(high1, fraction_high, low_carry1);
  assign high_sum2 = add_half(high2, high1, low_carry2);
  assign high_sum3 = add_half(high3, high2, low_carry3);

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
  // Every term but c3[n] is registered from the carries' next values, on the same edge as the
  // carries, and c3[n] enters as the carry into the channel integer's add.
  logic signed [3:0] offset;
  logic signed [3:0] offset_next;
  logic signed [6:0] ratio;

  assign offset_next = $signed({3'b000, carry1_delay[0]})
                     + $signed({3'b000, carry2}) - $signed({3'b000, carry2_delay[0]})
                     - $signed({2'b00, carry3, 1'b0}) + $signed({3'b000, carry3_delay[0]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) offset <= 4'sd0;
    else offset <= offset_next;
  end

  assign ratio = $signed({2'b00, channel_integer}) + 7'(offset) + $signed({6'd0, carry3});
  assign p = 4'(ratio - 7'sd16);

endmodule
