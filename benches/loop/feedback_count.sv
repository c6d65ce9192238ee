`timescale 1ps / 1ps

module loop_feedback_count (
    input  logic        clk,
    input  logic        update,
    input  logic        rst_n,
    input  logic [4:0]  channel_integer,
    input  logic [19:0] channel_fraction,
    output logic [3:0]  p,
    output logic [15:0] due
);

  lapel_mash111 mash (
      .clk(clk),
      .rst_n(rst_n),
      .channel_integer(channel_integer),
      .channel_fraction(channel_fraction),
      .p(p)
  );

  // cycles at which the next div_out edge is due; 16 bits last 20 us at 3.2 GHz
  // the code produced at an edge sets the interval that begins there, as in circuits/mmd.sp, and
  // reset holds p at channel_integer - 16; update rises a few cycles after clk
  always_ff @(posedge update or negedge rst_n)
    if (!rst_n)
      due <= {11'd0, channel_integer};
    else
      due <= due + 16'd16 + {12'd0, p};

endmodule

module loop_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  channel_integer,
    input  logic [19:0] channel_fraction,
    output logic [3:0]  p
);

  // p is 0 (ratio 16) until the first div_out edge, so that the transistor runs have their first
  // edge within one reference period of the start
  logic       started;
  logic [3:0] code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;

  assign p = started ? code : 4'd0;

  lapel_mash111 mash (
      .clk(clk),
      .rst_n(rst_n),
      .channel_integer(channel_integer),
      .channel_fraction(channel_fraction),
      .p(code)
  );

  // state of the settling run's modulator at the snapshot, loaded when reset ends, so that the
  // sequence goes on from the settled one; without the file the modulator starts from reset
  // icarus forces from plain variables only, and a released variable keeps the forced value
  logic [22:0] state [0:19];
  logic [9:0]  low1, low2, low3, high1, high2, high3, fraction_high;
  logic        low_carry1, low_carry2, low_carry3, carry1, carry2, carry3;
  logic [1:0]  carry1_delay, carry2_delay, carry3_delay;
  logic [22:0] lfsr;
  logic [3:0]  offset;
  integer      file;

  always @(posedge rst_n) begin
    file = $fopen("mash_state.hex", "r");
    if (file != 0) begin
      $fclose(file);
      $readmemh("mash_state.hex", state);
      low1 = state[0][9:0];
      low2 = state[1][9:0];
      low3 = state[2][9:0];
      high1 = state[3][9:0];
      high2 = state[4][9:0];
      high3 = state[5][9:0];
      fraction_high = state[6][9:0];
      low_carry1 = state[7][0];
      low_carry2 = state[8][0];
      low_carry3 = state[9][0];
      carry1 = state[10][0];
      carry2 = state[11][0];
      carry3 = state[12][0];
      carry1_delay = state[13][1:0];
      carry2_delay = state[14][1:0];
      carry3_delay = state[15][1:0];
      lfsr = state[16];
      offset = state[17][3:0];
      force mash.low1 = low1;
      force mash.low2 = low2;
      force mash.low3 = low3;
      force mash.high1 = high1;
      force mash.high2 = high2;
      force mash.high3 = high3;
      force mash.fraction_high = fraction_high;
      force mash.low_carry1 = low_carry1;
      force mash.low_carry2 = low_carry2;
      force mash.low_carry3 = low_carry3;
      force mash.carry1 = carry1;
      force mash.carry2 = carry2;
      force mash.carry3 = carry3;
      force mash.carry1_delay = carry1_delay;
      force mash.carry2_delay = carry2_delay;
      force mash.carry3_delay = carry3_delay;
      force mash.lfsr = lfsr;
      force mash.offset = offset;
      release mash.low1;
      release mash.low2;
      release mash.low3;
      release mash.high1;
      release mash.high2;
      release mash.high3;
      release mash.fraction_high;
      release mash.low_carry1;
      release mash.low_carry2;
      release mash.low_carry3;
      release mash.carry1;
      release mash.carry2;
      release mash.carry3;
      release mash.carry1_delay;
      release mash.carry2_delay;
      release mash.carry3_delay;
      release mash.lfsr;
      release mash.offset;
    end
  end

endmodule

module loop_modulator_state;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  channel_integer;
  logic [19:0] channel_fraction;
  logic [3:0]  p;
  integer      clocks;
  integer      file;

  lapel_mash111 mash (
      .clk(clk),
      .rst_n(rst_n),
      .channel_integer(channel_integer),
      .channel_fraction(channel_fraction),
      .p(p)
  );

  // the modulator's registers after a number of clocks from reset, for loop_modulator
  initial begin
    if (!$value$plusargs("integer=%d", channel_integer) || !$value$plusargs("fraction=%d", channel_fraction)
        || !$value$plusargs("clocks=%d", clocks))
      $fatal(1, "loop_modulator_state needs +integer, +fraction and +clocks");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (clocks) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
    end
    #1;
    file = $fopen("mash_state.hex", "w");
    $fwrite(file, "%h\n%h\n%h\n%h\n%h\n%h\n%h\n", mash.low1, mash.low2, mash.low3, mash.high1, mash.high2,
            mash.high3, mash.fraction_high);
    $fwrite(file, "%h\n%h\n%h\n%h\n%h\n%h\n", mash.low_carry1, mash.low_carry2, mash.low_carry3, mash.carry1,
            mash.carry2, mash.carry3);
    $fwrite(file, "%h\n%h\n%h\n%h\n%h\n0\n0\n", mash.carry1_delay, mash.carry2_delay, mash.carry3_delay, mash.lfsr,
            mash.offset);
    $fclose(file);
    $display("p = %0d after %0d clocks", p, clocks);
    $finish;
  end

endmodule
