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
  logic [22:0] state [0:9];
  logic [19:0] residue1, residue2, residue3;
  logic        carry1, carry2, carry3;
  logic [1:0]  carry1_delay, carry2_delay, carry3_delay;
  logic [22:0] lfsr;
  integer      file;

  always @(posedge rst_n) begin
    file = $fopen("mash_state.hex", "r");
    if (file != 0) begin
      $fclose(file);
      $readmemh("mash_state.hex", state);
      residue1 = state[0][19:0];
      residue2 = state[1][19:0];
      residue3 = state[2][19:0];
      carry1 = state[3][0];
      carry2 = state[4][0];
      carry3 = state[5][0];
      carry1_delay = state[6][1:0];
      carry2_delay = state[7][1:0];
      carry3_delay = state[8][1:0];
      lfsr = state[9];
      force mash.residue1 = residue1;
      force mash.residue2 = residue2;
      force mash.residue3 = residue3;
      force mash.carry1 = carry1;
      force mash.carry2 = carry2;
      force mash.carry3 = carry3;
      force mash.carry1_delay = carry1_delay;
      force mash.carry2_delay = carry2_delay;
      force mash.carry3_delay = carry3_delay;
      force mash.lfsr = lfsr;
      release mash.residue1;
      release mash.residue2;
      release mash.residue3;
      release mash.carry1;
      release mash.carry2;
      release mash.carry3;
      release mash.carry1_delay;
      release mash.carry2_delay;
      release mash.carry3_delay;
      release mash.lfsr;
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
    $fwrite(file, "%h\n%h\n%h\n%h\n%h\n%h\n%h\n%h\n%h\n%h\n", mash.residue1, mash.residue2, mash.residue3,
            mash.carry1, mash.carry2, mash.carry3, mash.carry1_delay, mash.carry2_delay, mash.carry3_delay,
            mash.lfsr);
    $fclose(file);
    $display("p = %0d after %0d clocks", p, clocks);
    $finish;
  end

endmodule
