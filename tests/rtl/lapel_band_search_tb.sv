`timescale 1ps / 1ps

module lapel_band_search_tb;

  localparam real ReferenceHz = 125.0e6;
  localparam real LowestHz = 2.95e9;
  localparam real StepHz = 38.0e6;
  localparam real CountHz = 7.8125e6;
  localparam real SettlePs = 27000.0;
  localparam real SearchLimitPs = 9.6e6;
  localparam real EdgeSearchLimitPs = 12.0e6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_clk = 1'b0;
  logic        div_rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [12:0] target = 13'd0;
  logic [3:0]  band;
  logic        done;
  logic        fail;

  int passed = 0;
  int failed = 0;

  lapel_band_search dut (.*);

  // the reference stops low while reference_running is low, on its own time line
  bit reference_running = 1'b1;

  always #4000 if (reference_running || clk) clk = !clk;

  task automatic check(input bit condition, input string text);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", text);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // band 0 is the fastest
  function automatic real band_hz(input int k);
    return LowestHz + real'(15 - k) * StepHz;
  endfunction

  // oscillator at vmid, settling exponentially after each band change
  real     settle_from_hz = LowestHz;
  real     settle_to_hz = LowestHz;
  realtime band_changed = 0.0;
  bit      divider_dead = 1'b0;

  function automatic real oscillator_hz(input realtime now);
    return settle_to_hz + (settle_from_hz - settle_to_hz) * $exp(-(now - band_changed) / SettlePs);
  endfunction

  always @(band) begin
    settle_from_hz = oscillator_hz($realtime);
    settle_to_hz = band_hz(int'(band));
    band_changed = $realtime;
  end

  // divide by 16, edges placed on an exact time line
  initial begin
    real next_edge;
    next_edge = 1000.0;
    forever begin
      #(next_edge - $realtime);
      if (!divider_dead) div_clk = !div_clk;
      next_edge = next_edge + 8.0e12 / oscillator_hz($realtime);
    end
  end

  // a band change must come at least the settling wait before a window opens
  realtime last_band_change = 0.0;
  int      early_windows = 0;
  int      band_moves_in_window = 0;

  always @(band) begin
    last_band_change = $realtime;
    if (dut.window) band_moves_in_window++;
  end

  always @(posedge dut.window) begin
    if ($realtime - last_band_change < 256000.0) early_windows++;
  end

  int windows = 0;

  always @(posedge dut.window) windows++;

  function automatic logic [12:0] target_for(input real hz);
    return 13'($rtoi(hz / ReferenceHz * 256.0 + 0.5));
  endfunction

  task automatic search(input real hz, output realtime took);
    realtime start;
    @(negedge clk);
    enable = 1'b0;
    target = target_for(hz);
    repeat (2) @(negedge clk);
    enable = 1'b1;
    start = $realtime;
    while (!done && $realtime - start < 20.0e6) @(negedge clk);
    took = $realtime - start;
  endtask

  // The band nearest the target is required, unless the target lies within one count of the
  // midpoint between two bands, where either neighbour is allowed.
  task automatic expect_nearest(input real hz, input string name);
    realtime took;
    int      nearest;
    real     distance;
    real     chosen_distance;
    bit      allowed;

    nearest = 0;
    for (int k = 1; k < 16; k++) begin
      if (magnitude(band_hz(k) - hz) < magnitude(band_hz(nearest) - hz)) nearest = k;
    end
    distance = magnitude(band_hz(nearest) - hz);

    search(hz, took);
    chosen_distance = magnitude(band_hz(int'(band)) - hz);
    allowed = int'(band) == nearest
           || (chosen_distance - distance <= 2.0 * CountHz && chosen_distance <= StepHz / 2.0 + CountHz);
    $display("%s: target %.1f MHz, band %0d (%.1f MHz off), nearest %0d, fail %b, %.2f us",
             name, hz / 1.0e6, band, (band_hz(int'(band)) - hz) / 1.0e6, nearest, fail, took / 1.0e6);
    check(done, $sformatf("%s: search did not finish", name));
    check(allowed, $sformatf("%s: band %0d chosen, nearest is %0d", name, band, nearest));
    check(!fail, $sformatf("%s: cal_fail raised for a reachable target", name));
    check(took <= ((nearest >= 14) ? EdgeSearchLimitPs : SearchLimitPs),
          $sformatf("%s: search took %.2f us", name, took / 1.0e6));
  endtask

  // The reference stops for a time just after a rising edge, 100 cycles into the last count
  // window. The window must be counted once more than without the stop, and the band kept.
  task automatic expect_recount(input real hz, input realtime stop, input string name);
    realtime took;
    logic [3:0] clean_band;
    int clean_windows;
    int stopped_windows;

    windows = 0;
    search(hz, took);
    clean_band = band;
    clean_windows = windows;

    windows = 0;
    fork
      search(hz, took);
      begin
        wait (dut.state == 3'd2 && dut.bit_index == 2'd0);
        repeat (100) @(posedge clk);
        reference_running = 1'b0;
        #(stop);
        reference_running = 1'b1;
      end
    join
    stopped_windows = windows;
    $display("%s: target %.1f MHz, band %0d (%0d without the stop), fail %b, %0d windows (%0d), %.2f us",
             name, hz / 1.0e6, band, clean_band, fail, stopped_windows, clean_windows, took / 1.0e6);
    check(done && !fail && band == clean_band, $sformatf("%s: band %0d, %0d without the stop", name, band, clean_band));
    check(stopped_windows == clean_windows + 1,
          $sformatf("%s: %0d windows, %0d without the stop", name, stopped_windows, clean_windows));
  endtask

  task automatic expect_fail(input real hz, input int edge_band, input string name);
    realtime took;
    search(hz, took);
    $display("%s: target %.1f MHz, band %0d, fail %b, %.2f us", name, hz / 1.0e6, band, fail, took / 1.0e6);
    check(done && fail, $sformatf("%s: no failure flagged", name));
    check(int'(band) == edge_band, $sformatf("%s: ended on band %0d, expected %0d", name, band, edge_band));
  endtask

  initial begin
    logic [5:0] outputs;

    #10;
    rst_n = 1'b0;
    div_rst_n = 1'b0;
    #1;
    // Icarus misreads $isunknown of a concatenation of some widths, so the bits are copied first
    outputs = {band, done, fail};
    check(!$isunknown(outputs), $sformatf("outputs %b during reset", outputs));
    #20000;
    rst_n = 1'b1;
    div_rst_n = 1'b1;

    // every band centre, and 10 MHz either side of it
    for (int k = 0; k < 16; k++) begin
      expect_nearest(band_hz(k), $sformatf("band %0d centre", k));
      if (k != 0) expect_nearest(band_hz(k) - 10.0e6, $sformatf("band %0d less 10 MHz", k));
      if (k != 15) expect_nearest(band_hz(k) + 10.0e6, $sformatf("band %0d plus 10 MHz", k));
    end

    // channel ends, the loop channel, and targets midway between bands
    expect_nearest(24.96 * ReferenceHz, "N 24.96");
    expect_nearest(25.6 * ReferenceHz, "N 25.6");
    expect_nearest(26.24 * ReferenceHz, "N 26.24");
    expect_nearest(band_hz(11) + StepHz / 2.0, "midway 10 and 11");
    expect_nearest(band_hz(1) + StepHz / 2.0, "midway 0 and 1");
    expect_nearest(band_hz(15) + StepHz / 2.0, "midway 14 and 15");

    // edge bands, reachable and not
    // A target is flagged once its shortfall exceeds the least reach less one count (25.4 MHz
    // up, 24.9 MHz down), so only targets a count inside those limits pass at every phase.
    expect_nearest(band_hz(0) + 12.0e6, "12 MHz over band 0");
    expect_nearest(band_hz(15) - 16.0e6, "16 MHz under band 15");
    expect_fail(band_hz(0) + 34.0e6, 0, "34 MHz over band 0");
    expect_fail(band_hz(15) - 36.0e6, 15, "36 MHz under band 15");
    expect_fail(band_hz(0) + 60.0e6, 0, "60 MHz over band 0");
    expect_fail(band_hz(0) + 400.0e6, 0, "400 MHz over band 0");
    expect_fail(band_hz(15) - 60.0e6, 15, "60 MHz under band 15");
    expect_fail(band_hz(15) - 400.0e6, 15, "400 MHz under band 15");

    // reference gaps in a count window: one missed edge, 100 ns and 3 us
    expect_recount(band_hz(7) + 15.0e6, 14000.0, "one missed reference edge");
    expect_recount(band_hz(7) + 15.0e6, 100000.0, "reference stopped 100 ns");
    expect_recount(band_hz(7) + 15.0e6, 3.0e6, "reference stopped 3 us");
    expect_recount(band_hz(0) + 10.0e6, 14000.0, "one missed edge on band 0");

    // a search cut short and started again
    @(negedge clk);
    enable = 1'b0;
    target = target_for(band_hz(3));
    repeat (2) @(negedge clk);
    enable = 1'b1;
    repeat (400) @(negedge clk);
    check(!done, "search done within 400 cycles");
    expect_nearest(band_hz(12), "after an aborted search");

    // a dead divider counts nothing and fails on the fastest band
    divider_dead = 1'b1;
    expect_fail(band_hz(7), 0, "dead divider");
    divider_dead = 1'b0;
    expect_nearest(band_hz(7), "divider running again");

    check(early_windows == 0, $sformatf("%0d windows opened before the oscillator settled", early_windows));
    check(band_moves_in_window == 0, $sformatf("band moved %0d times during a count", band_moves_in_window));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lapel_band_search_tb failed");
    $finish;
  end

endmodule
