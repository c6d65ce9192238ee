`timescale 1ps / 1ps

module lapel_top_tb;

  localparam real ReferencePs = 8000.0;
  localparam real LowestHz = 2.95e9;
  localparam real StepHz = 38.0e6;
  localparam real GainHzPerV = 170.0e6;
  localparam real Vmid = 0.6;
  localparam real Vlow = 0.3;
  localparam real Vhigh = 0.9;
  localparam real LockLimitPs = 20.0e6;

  // Sampled type-II loop in the phase domain: each detector pulse of width e moves the
  // integral path by IntegralVPerS * e and shortens the next divider cycle by Proportional * e,
  // which gives a loop of roughly 1 MHz at this gain.
  localparam real IntegralVPerS = 5.9e6;
  localparam real Proportional = 0.1;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic [15:0] reg_read_data;
  logic        bias_en;
  logic        pump_en;
  logic        pump_hold;
  logic [3:0]  band;
  logic [3:0]  p;
  logic        lock;
  logic        cal_fail;
  logic [3:0]  dcc_cpi = 4'b1111;
  logic [3:0]  dcc_crs = 4'b1111;
  logic        dcc_fine = 1'b1;
  logic        dcc_cal = 1'b0;
  logic [1:0]  dcc_count = 2'd0;
  logic        dcc_det;
  logic [3:0]  dcc_line_en;
  logic [3:0]  dcc_mux1_sel;
  logic [3:0]  dcc_mux2_sel;
  logic [2:0]  dcc_fine_load;
  logic        dcc_half_step;
  logic [1:0]  dcc_trim;
  logic        dcc_out_en;
  logic        dcc_ready;
  logic        dcc_cal_fail;

  lapel_top dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string text);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", text);
    end
  endtask

  // reference, which can be stopped low
  bit ref_running = 1'b1;

  always #(ReferencePs / 2.0) if (ref_running || ref_clk) ref_clk = !ref_clk;

  // oscillator and detector
  real vint = Vmid;
  real kick_s = 0.0;
  typedef enum {IDLE, UP, DOWN} pfd_t;
  pfd_t    pfd = IDLE;
  realtime pfd_start;

  function automatic real vctrl();
    return pump_hold ? Vmid : vint;
  endfunction

  function automatic real oscillator_hz();
    return LowestHz + real'(15 - band) * StepHz + GainHzPerV * (vctrl() - Vmid);
  endfunction

  task automatic pump(input real error_s);
    vint = vint + IntegralVPerS * error_s;
    if (vint < Vlow) vint = Vlow;
    if (vint > Vhigh) vint = Vhigh;
    kick_s = kick_s + Proportional * error_s;
  endtask

  task automatic detector(input bit from_reference);
    if (!pump_en || pump_hold) begin
      pfd = IDLE;
    end else if (from_reference) begin
      if (pfd == DOWN) begin
        pump(-($realtime - pfd_start) * 1.0e-12);
        pfd = IDLE;
      end else if (pfd == IDLE) begin
        pfd = UP;
        pfd_start = $realtime;
      end
    end else begin
      if (pfd == UP) begin
        pump(($realtime - pfd_start) * 1.0e-12);
        pfd = IDLE;
      end else if (pfd == IDLE) begin
        pfd = DOWN;
        pfd_start = $realtime;
      end
    end
  endtask

  always @(posedge ref_clk) detector(1'b1);

  always @(posedge ref_clk or posedge pump_hold) if (pump_hold) vint = Vmid;

  // Divider: each cycle lasts 16 + p oscillator cycles, with p read just after the edge that
  // starts it, as the transistor divider reads it. The oscillator stops without bias.
  int ratio_sum = 0;
  int divider_edges = 0;

  initial begin
    realtime rise;
    real     interval;
    int      ratio;
    rise = 3000.0;
    forever begin
      #(rise - $realtime);
      if (!bias_en) begin
        rise = rise + 10000.0;
        continue;
      end
      div_clk = 1'b1;
      detector(1'b0);
      #1;
      ratio = $isunknown(p) ? 16 : 16 + int'(p);
      ratio_sum += ratio;
      divider_edges++;
      interval = real'(ratio) / oscillator_hz() * 1.0e12 - kick_s * 1.0e12;
      kick_s = 0.0;
      #(interval / 2.0 - 1.0);
      div_clk = 1'b0;
      rise = rise + interval;
    end
  end

  // standing checks
  int lock_with_fail = 0;
  int p_in_search = 0;

  always @(posedge ref_clk) if (lock && cal_fail) lock_with_fail++;
  always @(posedge div_clk) if (dut.band_search.window && p !== 4'd0) p_in_search++;

  // register port
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_address = address;
    #1;
    data = reg_read_data;
  endtask

  task automatic write_channel(input real n);
    int integer_part;
    int fraction;
    integer_part = $rtoi(n);
    fraction = $rtoi((n - real'(integer_part)) * 1048576.0 + 0.5);
    write_register(4'd1, 16'(fraction));
    write_register(4'd2, 16'(fraction >> 16));
    write_register(4'd0, 16'(integer_part));
  endtask

  function automatic int nearest_band(input real n);
    int best;
    best = 0;
    for (int k = 1; k < 16; k++) begin
      if ((LowestHz + real'(15 - k) * StepHz - n * 125.0e6) ** 2
          < (LowestHz + real'(15 - best) * StepHz - n * 125.0e6) ** 2) best = k;
    end
    return best;
  endfunction

  // wait for lock, then hold it and check the loop's frequency and control voltage
  task automatic expect_lock(input real n, input realtime start, input string name);
    realtime took;
    int      edges;
    int      ratios;
    int      drops;
    real     mean;
    logic [15:0] status;
    int      nearest;

    while (!lock && $realtime - start < 2.0 * LockLimitPs) @(posedge ref_clk);
    took = $realtime - start;
    nearest = nearest_band(n);
    $display("%s: lock after %.2f us on band %0d (nearest %0d), vctrl %.3f V", name, took / 1.0e6,
             band, nearest, vint);
    check(lock, $sformatf("%s: no lock", name));
    check(took <= LockLimitPs, $sformatf("%s: lock took %.2f us", name, took / 1.0e6));
    check(int'(band) == nearest || int'(band) == nearest - 1 || int'(band) == nearest + 1,
          $sformatf("%s: band %0d, nearest %0d", name, band, nearest));

    repeat (8) @(posedge ref_clk);
    read_register(4'd6, status);
    check(status[0] && !status[1] && !status[2] && status[6:3] == band,
          $sformatf("%s: STATUS reads %b", name, status[8:0]));

    edges = divider_edges;
    ratios = ratio_sum;
    drops = 0;
    repeat (2000) begin
      @(posedge ref_clk);
      if (!lock) drops++;
    end
    edges = divider_edges - edges;
    ratios = ratio_sum - ratios;
    mean = real'(ratios) / real'(edges);
    $display("%s: %0d divider edges in 2000 reference cycles, mean ratio %.4f", name, edges, mean);
    check(drops == 0, $sformatf("%s: lock low in %0d of 2000 cycles", name, drops));
    check(edges >= 1999 && edges <= 2001, $sformatf("%s: %0d divider edges in 2000 cycles", name, edges));
    check(mean - n < 3.0e-3 && n - mean < 3.0e-3, $sformatf("%s: mean ratio %.4f against %.4f", name, mean, n));
    check(vint > Vlow + 0.02 && vint < Vhigh - 0.02, $sformatf("%s: vctrl %.3f V at the window's end", name, vint));
  endtask

  // a CHANNEL write drops lock within a few cycles and relocks on the new channel
  task automatic retune(input real n, input string name);
    realtime start;
    start = $realtime;
    write_channel(n);
    repeat (5) @(posedge ref_clk);
    check(!lock && pump_hold && !cal_fail, $sformatf("%s: lock %b, pump_hold %b, cal_fail %b five cycles after the write",
                                                      name, lock, pump_hold, cal_fail));
    expect_lock(n, start, name);
  endtask

  initial begin
    realtime start;
    realtime searched;
    logic [15:0] status;
    logic        detected;
    int count;

    // reset, then channel 25.6 written during the bias wait
    #1;
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    start = $realtime;
    repeat (4) @(posedge ref_clk);
    check(bias_en && pump_hold && !pump_en && !lock && !cal_fail && p == 4'd0,
          "outputs after reset are not those of the bias wait");
    write_channel(25.6);
    while (!dut.searching && $realtime - start < 5.0e6) @(posedge ref_clk);
    searched = $realtime - start;
    check(searched >= 1.0e6 && searched <= 1.1e6, $sformatf("search began %.3f us after reset", searched / 1.0e6));
    expect_lock(25.6, start, "N 25.6 from reset");

    // retune across the channel range
    retune(24.96, "N 24.96");
    retune(26.24, "N 26.24 after N 24.96");

    // a channel that no band reaches
    start = $realtime;
    write_channel(29.6);
    while (!cal_fail && $realtime - start < 20.0e6) @(posedge ref_clk);
    $display("N 29.6: cal_fail after %.2f us on band %0d", ($realtime - start) / 1.0e6, band);
    check(cal_fail && band == 4'd0, $sformatf("N 29.6: cal_fail %b on band %0d", cal_fail, band));
    count = 0;
    repeat (5000) begin
      @(posedge ref_clk);
      if (lock) count++;
    end
    check(count == 0 && cal_fail && pump_hold && p == 4'd0,
          $sformatf("N 29.6: lock high in %0d of 5000 cycles, cal_fail %b", count, cal_fail));
    read_register(4'd6, status);
    check(!status[0] && status[1], $sformatf("N 29.6: STATUS reads %b", status[8:0]));

    // and back to a reachable channel
    retune(25.6, "N 25.6 after the failed channel");

    // the reference stops, lock falls at once, and the loop recovers when it returns
    ref_running = 1'b0;
    start = $realtime;
    while (lock && $realtime - start < 1.0e6) @(posedge div_clk);
    $display("reference stopped: lock fell %.1f ns later", ($realtime - start) / 1000.0);
    check(!lock && $realtime - start <= 64000.0,
          $sformatf("reference stopped: lock fell %.1f ns later", ($realtime - start) / 1000.0));

    // STATUS is read without a reference edge, since its read port needs none
    reg_address = 4'd6;
    #1;
    check(!reg_read_data[0] && !reg_read_data[7] && !dcc_out_en && !dcc_ready,
          $sformatf("reference stopped: STATUS reads %b, out_en %b, ready %b", reg_read_data[8:0], dcc_out_en, dcc_ready));
    #2000000;
    ref_running = 1'b1;
    expect_lock(25.6, $realtime, "N 25.6 after the reference returned");

    // band override
    write_register(4'd3, 16'h0019);
    retune(25.6, "N 25.6 on band 9 by override");
    check(band == 4'd9, $sformatf("override: band %0d in use", band));
    write_register(4'd3, 16'h0000);

    // loop disabled and enabled again
    write_register(4'd5, 16'h0002);
    repeat (4) @(posedge ref_clk);
    check(!bias_en && !pump_en && !lock && p == 4'd0, "loop disable left the loop running");
    start = $realtime;
    write_register(4'd5, 16'h0003);
    expect_lock(25.6, start, "N 25.6 after enable");

    // duty settings reach the sequencer, and the restorer can be switched off
    // detection takes one sequencer cycle a test, so det is watched rather than sampled
    write_register(4'd4, 16'h00f5);
    detected = 1'b0;
    repeat (20) begin
      @(posedge ref_clk);
      detected |= dcc_det;
    end
    check(dut.sequencer_code == 4'd5 && dcc_trim == 2'd3 && detected,
          $sformatf("duty code %0d, trim %0d and det seen %b after a redetect with forced trim",
                    dut.sequencer_code, dcc_trim, detected));
    read_register(4'd4, status);
    check(status == 16'h00e5, $sformatf("DUTY reads %h", status));
    write_register(4'd5, 16'h0001);
    repeat (4) @(posedge ref_clk);
    check(!dcc_det && !dcc_out_en && !dcc_ready, "restorer still active when disabled");
    write_register(4'd5, 16'h0003);
    repeat (20) @(posedge ref_clk);
    check(dut.sequencer_code == 4'd5, $sformatf("duty code %0d after re-enable", dut.sequencer_code));

    check(lock_with_fail == 0, $sformatf("lock and cal_fail high together in %0d cycles", lock_with_fail));
    check(p_in_search == 0, $sformatf("p not 0 in %0d divider cycles of the band search", p_in_search));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lapel_top_tb failed");
    $finish;
  end

endmodule
