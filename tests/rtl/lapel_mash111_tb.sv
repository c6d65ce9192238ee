`timescale 1ps / 1ps

module lapel_mash111_tb;

  localparam longint Modulus = 64'd1 << 20;
  localparam int Cycles = 1 << 18;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  channel_integer = 5'd25;
  logic [19:0] channel_fraction = 20'd0;
  logic [3:0]  p;

  int passed = 0;
  int failed = 0;

  lapel_mash111 dut (
      .clk(clk),
      .rst_n(rst_n),
      .channel_integer(channel_integer),
      .channel_fraction(channel_fraction),
      .p(p)
  );

  always #2000 clk = ~clk;

  task automatic check(input bit condition, input string text);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", text);
    end
  endtask

  // reset with the clock running
  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(!$isunknown(p), $sformatf("p is %b during reset", p));
    check(p == 4'(channel_integer - 5'd16),
          $sformatf("p is %0d during reset, expected %0d", p, channel_integer - 5'd16));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // one channel over many cycles
  // the triple sum of (ratio - N) scaled by 2^20 equals minus the third residue of a
  // correctly aligned MASH 1-1-1, so it must stay inside one modulus; the ratio after an
  // edge answers the input taken two edges earlier, dither bit included
  task automatic run_channel(input int integer_part, input int fraction, input string name);
    longint ratio_sum = 0;
    longint sum1 = 0, sum2 = 0, sum3 = 0;
    longint worst_sum3 = 0;
    longint input_delay[4];
    int ratio_min = 99, ratio_max = -99;
    int unknown_cycles = 0;
    real mean, expected;

    channel_integer = 5'(integer_part);
    channel_fraction = 20'(fraction);
    apply_reset();
    for (int index = 0; index < 4; index++) input_delay[index] = 0;

    for (int cycle = 0; cycle < Cycles; cycle++) begin
      longint consumed;
      int ratio;
      @(posedge clk);
      consumed = longint'(fraction) + longint'(dut.dither);
      #1;
      if ($isunknown(p)) begin
        unknown_cycles++;
        continue;
      end
      ratio = 16 + int'(p);
      ratio_sum += ratio;
      if (ratio < ratio_min) ratio_min = ratio;
      if (ratio > ratio_max) ratio_max = ratio;

      input_delay[3] = input_delay[2];
      input_delay[2] = input_delay[1];
      input_delay[1] = input_delay[0];
      input_delay[0] = consumed;
      sum1 += longint'(ratio - integer_part) * Modulus - input_delay[3];
      sum2 += sum1;
      sum3 += sum2;
      if (sum3 > worst_sum3) worst_sum3 = sum3;
      if (-sum3 > worst_sum3) worst_sum3 = -sum3;
    end

    mean = real'(ratio_sum) / real'(Cycles);
    expected = real'(integer_part) + real'(fraction) / real'(Modulus);
    $display("%s: N %.7f, mean ratio %.7f, ratio %0d to %0d, triple sum %0d",
             name, expected, mean, ratio_min, ratio_max, worst_sum3);

    check(unknown_cycles == 0, $sformatf("%s: p unknown in %0d cycles", name, unknown_cycles));
    check(mean - expected < 2.0e-5 && expected - mean < 2.0e-5,
          $sformatf("%s: mean ratio %.7f against N %.7f", name, mean, expected));
    check(worst_sum3 <= Modulus,
          $sformatf("%s: triple sum of the phase error reached %0d, above %0d", name, worst_sum3, Modulus));
    check(ratio_min >= 21 && ratio_max <= 30,
          $sformatf("%s: ratio %0d to %0d leaves 21 to 30", name, ratio_min, ratio_max));
    check(ratio_min >= integer_part - 3 && ratio_max <= integer_part + 4,
          $sformatf("%s: ratio %0d to %0d leaves the MASH span", name, ratio_min, ratio_max));
  endtask

  initial begin
    // unknown output before the first clock
    #10;
    rst_n = 1'b0;
    #1;
    check(!$isunknown(p), $sformatf("p is %b in reset before any clock", p));
    #100;
    rst_n = 1'b1;
    #100;
    check(!$isunknown(p), $sformatf("p is %b after reset and before any clock", p));

    // channel ends and a fraction with every bit set
    run_channel(24, 1006633, "N 24.96");
    run_channel(26, 251658, "N 26.24");
    run_channel(25, 20'hfffff, "every fraction bit");
    run_channel(25, 370005, "loop channel");
    run_channel(25, 0, "integer channel");

    // swing at the loop channel
    begin
      int low, high;
      low = 99;
      high = -99;
      channel_integer = 5'd25;
      channel_fraction = 20'd370005;
      apply_reset();
      repeat (4096) begin
        @(posedge clk);
        #1;
        if (16 + int'(p) < low) low = 16 + int'(p);
        if (16 + int'(p) > high) high = 16 + int'(p);
      end
      check(low <= 23 && high >= 28, $sformatf("loop channel swing %0d to %0d is too narrow", low, high));
    end

    // asynchronous reset between edges
    @(posedge clk);
    #500;
    rst_n = 1'b0;
    #1;
    check(p == 4'd9, $sformatf("p is %0d right after an asynchronous reset, expected 9", p));
    #100;
    rst_n = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lapel_mash111_tb failed");
    $finish;
  end

endmodule
