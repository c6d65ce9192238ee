`timescale 1ns / 1ps

module lapel_dcc_seq_tb;

  localparam real PeriodPs = 1250.0;
  localparam real PulsePs = 200.0;
  localparam real QuantisationPs = 23.0;
  localparam real SequencerNs = 16.0;
  localparam real RefNs = 2.5;
  localparam real JitterPs = 2.0;
  localparam int ReadyCycles = 14;
  localparam int TypicalRunCycles = 10;
  localparam int TrimCycles = 6;
  localparam int WaitCycles = 60;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       redetect = 1'b0;
  logic       lock = 1'b1;
  logic [3:0] code = 4'd8;
  logic       trim_force = 1'b1;
  logic [1:0] trim_value = 2'd0;
  wire  [3:0] cpi;
  wire  [3:0] crs;
  wire        fine;
  wire        cal;
  logic [1:0] count = 2'd0;
  logic       det;
  logic [3:0] line_en;
  logic [3:0] mux1_sel;
  logic [3:0] mux2_sel;
  logic [2:0] fine_load;
  logic       half_step;
  logic [1:0] trim;
  logic       out_en;
  logic       ready;
  logic       cal_fail;
  logic [5:0] period;
  logic [3:0] offset;

  lapel_dcc_seq dut (.*);

  always #8 clk = !clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", message);
    end
  endtask

  // detector model: coarse cell delay per trim code, fine step a quarter of it
  real tau_trim0 = 100.0;
  real tau_per_code = 0.0;
  real reset_offset_ps = 0.0;
  real reset_ratio = 0.0;
  bit  reset_missing = 1'b0;
  bit  inputs_unknown = 1'b0;

  function automatic int one_hot_index(input logic [3:0] value);
    for (int i = 0; i < 4; i++) if (value == 4'b0001 << i) return i;
    return -1;
  endfunction

  function automatic int ones(input logic [2:0] value);
    return int'(value[0]) + int'(value[1]) + int'(value[2]);
  endfunction

  function automatic real tau_coarse();
    return tau_trim0 * (1.0 + tau_per_code * real'(trim));
  endfunction

  // delay from the pulse to the reset edge, less the set path, as the controls stand
  // The reset path's lateness in the restorer grows with its delay, so it is modelled as a ratio.
  function automatic real reset_delay();
    real tau;
    tau = tau_coarse();
    return (real'(4 * one_hot_index(mux1_sel) + one_hot_index(mux2_sel)) * tau
            + real'(ones(fine_load)) * tau / 4.0 - (half_step ? tau / 8.0 : 0.0)) * (1.0 + reset_ratio)
         + reset_offset_ps;
  endfunction

  function automatic bit near(input real path);
    return (path > PeriodPs ? path - PeriodPs : PeriodPs - path) <= JitterPs;
  endfunction

  // Detector outputs read unknown for 6 ns after any change, the settling time of the real
  // detectors, so that a test decided on an early sample shows up as an error. With
  // boundary_toggle set, a detector whose paths lie within JitterPs of each other changes its
  // answer on every REF edge once settled, as jitter makes it do in the restorer.
  logic [3:0] cpi_ideal;
  logic [3:0] crs_ideal;
  logic       fine_ideal;
  logic       cal_ideal;
  logic [9:0] boundary;
  wire  [9:0] detectors_late;
  wire  [9:0] boundary_late;
  bit         boundary_toggle = 1'b0;
  logic       ref_edge = 1'b0;
  real        ref_phase_ns = 0.0;

  always begin
    #(ref_phase_ns);
    forever #(RefNs) ref_edge = !ref_edge;
  end

  assign #6 detectors_late = {cpi_ideal, crs_ideal, fine_ideal, cal_ideal};
  assign #6 boundary_late = boundary;
  assign {cpi, crs, fine, cal} =
      (detectors_late === {cpi_ideal, crs_ideal, fine_ideal, cal_ideal} && boundary_late === boundary)
      ? detectors_late ^ (boundary_late & {10{boundary_toggle && ref_edge}}) : 10'bx;

  // listed in full, since the functions read these signals directly
  always @(mux1_sel, mux2_sel, fine_load, half_step, trim, tau_trim0, tau_per_code, reset_offset_ps,
           reset_missing, inputs_unknown) begin
    real tau;
    real path;
    tau = tau_coarse();
    cpi_ideal[0] = 4.0 * tau > PeriodPs;
    cpi_ideal[1] = 8.0 * tau > PeriodPs;
    cpi_ideal[2] = 12.0 * tau > PeriodPs;
    cpi_ideal[3] = 15.0 * tau > PeriodPs;
    boundary[6] = near(4.0 * tau);
    boundary[7] = near(8.0 * tau);
    boundary[8] = near(12.0 * tau);
    boundary[9] = near(15.0 * tau);
    for (int k = 0; k < 4; k++) begin
      crs_ideal[k] = real'(4 * one_hot_index(mux1_sel) + k) * tau > PeriodPs;
      boundary[2 + k] = near(real'(4 * one_hot_index(mux1_sel) + k) * tau);
    end
    path = real'(4 * one_hot_index(mux1_sel) + one_hot_index(mux2_sel)) * tau
         + real'(ones(fine_load)) * tau / 4.0;
    fine_ideal = path > PeriodPs;
    boundary[1] = near(path);
    path = reset_delay();
    cal_ideal = !reset_missing && path < PeriodPs && path > PeriodPs - PulsePs;
    boundary[0] = !reset_missing && near(path);
    if (inputs_unknown) begin
      cpi_ideal  = 4'bxxxx;
      crs_ideal  = 4'bxxxx;
      fine_ideal = 1'bx;
      cal_ideal  = 1'bx;
      boundary   = 10'd0;
    end
  end

  // restorer output: a clock at word_period_ns while out_en is high, whose Gray counter advances
  // on each rising edge. Edges are placed from word_origin_ns so that no rounding accumulates.
  real word_period_ns = PeriodPs / 1000.0;
  real word_origin_ns = 0.3;
  bit  output_stuck = 1'b0;

  always begin
    real next_edge;
    next_edge = word_origin_ns
              + word_period_ns * ($floor(($realtime - word_origin_ns) / word_period_ns + 0.5) + 1.0);
    #(next_edge - $realtime);
    if (inputs_unknown) count = 2'bxx;
    else if (out_en === 1'b1 && !output_stuck) count = {count[0], !count[1]};
    else if ($isunknown(count)) count = 2'd0;
  end

  function automatic bit outputs_known();
    return !$isunknown({det, line_en, mux1_sel, mux2_sel, fine_load, half_step, trim, out_en, ready,
                        cal_fail, period, offset});
  endfunction

  // Wait for ready, checking the output enable on the way. out_en may lead ready while the
  // toggle is awaited, but it must not fall again, nor be high during detection.
  int enable_cycles;

  task automatic wait_ready(output int cycles, input string where);
    bit enabled;
    enabled = 1'b0;
    enable_cycles = -1;
    cycles = 0;
    while (!ready && cycles < WaitCycles) begin
      @(posedge clk);
      #1;
      cycles++;
      if (!outputs_known()) begin
        failed++;
        $display("FAIL: %s: an output is unknown %0d cycles in", where, cycles);
      end
      if (ready && !out_en) begin
        failed++;
        $display("FAIL: %s: ready without out_en", where);
      end
      if (out_en && det) begin
        failed++;
        $display("FAIL: %s: output enabled during detection", where);
      end
      if (enabled && !out_en) begin
        failed++;
        $display("FAIL: %s: out_en fell before ready", where);
      end
      if (out_en && !enabled) enable_cycles = cycles;
      enabled = out_en;
    end
  endtask

  // reset, then count cycles to ready
  task automatic start(output int cycles, input string where);
    rst_n = 1'b0;
    #3;
    check(outputs_known(), $sformatf("%s: an output is unknown during reset", where));
    check(!out_en && !ready && !cal_fail, $sformatf("%s: output enabled during reset", where));
    #6;
    @(negedge clk);
    rst_n = 1'b1;
    wait_ready(cycles, where);
  endtask

  function automatic int expected_period(input real tau);
    int coarse;
    int fine_steps;
    coarse = $floor(PeriodPs / tau);
    fine_steps = $floor((PeriodPs - real'(coarse) * tau) / (tau / 4.0));
    if (fine_steps > 3) fine_steps = 3;
    return 4 * coarse + fine_steps;
  endfunction

  // every code against its share of the period
  task automatic sweep_codes(input real limit_ps, input string where);
    real error;
    for (int c = 5; c <= 11; c++) begin
      code = 4'(c);
      repeat (2) @(posedge clk);
      #1;
      error = reset_delay() - real'(c) * PeriodPs / 16.0;
      check(ready && out_en && (error < 0 ? -error : error) <= limit_ps,
            $sformatf("%s code %0d: delay error %.1f ps against %.1f ps", where, c, error, limit_ps));
    end
  endtask

  // a word clock of ratio/2 output cycles a sequencer period, from several phases
  task automatic toggle_ratio(input real ratio);
    int cycles;
    word_period_ns = SequencerNs * 2.0 / ratio;
    for (int phase = 0; phase < 8; phase++) begin
      word_origin_ns = word_period_ns * real'(phase) / 8.0;
      start(cycles, $sformatf("N %.2f phase %0d/8", ratio, phase));
      check(ready && cycles <= ReadyCycles && cycles - enable_cycles >= 2 && cycles - enable_cycles <= 3,
            $sformatf("N %.2f phase %0d/8: ready after %0d cycles, %0d in RUN", ratio, phase, cycles,
                      cycles - enable_cycles));
    end
    word_period_ns = PeriodPs / 1000.0;
    word_origin_ns = 0.3;
  endtask

  // hold for a while and watch that ready stays low
  task automatic hold_not_ready(input int hold, input string where);
    bit raised;
    raised = 1'b0;
    repeat (hold) begin
      @(posedge clk);
      #1;
      if (ready) raised = 1'b1;
    end
    check(!raised, $sformatf("%s: ready raised", where));
  endtask

  int cycles;

  // taps 12, 8 and 13 at one period, tap 12 plus two fine loads, and matched paths at the check
  real boundary_taus[5] = '{1250.0 / 12.0, 1250.0 / 8.0, 1250.0 / 13.0, 100.0, 1250.0 / 12.625};

  initial begin
    // every output known after reset, with every input unknown
    inputs_unknown = 1'b1;
    code = 4'bxxxx;
    lock = 1'bx;
    redetect = 1'bx;
    trim_force = 1'bx;
    trim_value = 2'bxx;
    rst_n = 1'b0;
    #3;
    check(outputs_known(), "an output is unknown in reset with unknown inputs");
    inputs_unknown = 1'b0;
    code = 4'd8;
    lock = 1'b1;
    redetect = 1'b0;
    trim_force = 1'b1;
    trim_value = 2'd0;
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(outputs_known(), "an output is unknown after reset");

    // setting arithmetic over the trimmed range of tau_c
    trim_force = 1'b1;
    trim_value = 2'd0;
    tau_per_code = 0.0;
    // the grid is offset so that no period is an exact number of fine steps
    for (real tau = 83.3; tau < 125.0; tau += 0.5) begin
      tau_trim0 = tau;
      code = 4'd8;
      start(cycles, $sformatf("tau %.1f", tau));
      check(ready && cycles <= ReadyCycles, $sformatf("tau %.1f: ready after %0d cycles", tau, cycles));
      check(int'(period) == expected_period(tau),
            $sformatf("tau %.1f: period read as %0d steps, expected %0d", tau, period, expected_period(tau)));
      check(offset == 4'd0 || offset == 4'hf,
            $sformatf("tau %.1f: offset %0d with matched paths", tau, $signed(offset)));
      sweep_codes(QuantisationPs, $sformatf("tau %.1f", tau));
    end

    // typical case, six tests and the toggle check
    tau_trim0 = 90.3;
    start(cycles, "typical");
    check(period == 6'd55 && enable_cycles <= TypicalRunCycles && ready && cycles <= TypicalRunCycles + 3,
          $sformatf("typical: P %0d, out_en after %0d cycles, ready after %0d cycles", period,
                    enable_cycles, cycles));

    // a reset path slower or faster than the set path in proportion to its delay is taken out
    // at every code by the period check
    for (int sign = -1; sign <= 1; sign += 2) begin
      for (real skew = 1.25; skew <= 2.5; skew += 1.25) begin
        reset_ratio = real'(sign) * skew / 100.0;
        for (real tau = 83.3; tau < 125.0; tau += 6.1) begin
          tau_trim0 = tau;
          start(cycles, $sformatf("skew %.1f %% tau %.1f", skew * sign, tau));
          check(ready && cycles <= ReadyCycles,
                $sformatf("skew %.1f %% tau %.1f: ready after %0d cycles", skew * sign, tau, cycles));
          if (skew > 2.0) check((2 * $signed(offset) + 1) * sign < -1,
                                $sformatf("skew %.1f %% tau %.1f: offset %0d", skew * sign, tau, $signed(offset)));
          sweep_codes(QuantisationPs, $sformatf("skew %.1f %% tau %.1f", skew * sign, tau));
        end
      end
    end

    // a late reset first seen at the lower end of the walk still calibrates
    reset_ratio = 0.063;
    tau_trim0 = 100.6;
    start(cycles, "late reset");
    check(ready && !cal_fail && $signed(offset) == -6,
          $sformatf("late reset: ready %b, cal_fail %b, offset %0d", ready, cal_fail, $signed(offset)));
    sweep_codes(QuantisationPs, "late reset");

    // a reset later than the walk reaches reads as missing
    reset_ratio = 0.09;
    start(cycles, "reset out of reach");
    check(!ready && !out_en && cal_fail,
          $sformatf("reset out of reach: ready %b, out_en %b, cal_fail %b", ready, out_en, cal_fail));
    reset_ratio = 0.0;

    // detectors at a decision boundary change their answer on every REF edge, and either answer
    // must give a setting within the quantisation with no unknown on the way
    boundary_toggle = 1'b1;
    foreach (boundary_taus[i]) begin
      for (int phase = 0; phase < 4; phase++) begin
        tau_trim0 = boundary_taus[i];
        ref_phase_ns = RefNs * real'(phase) / 4.0;
        start(cycles, $sformatf("boundary tau %.4f phase %0d/4", tau_trim0, phase));
        check(ready && !cal_fail && cycles <= ReadyCycles,
              $sformatf("boundary tau %.4f phase %0d/4: ready after %0d cycles", tau_trim0, phase, cycles));
        check(int'(period) == expected_period(tau_trim0 + 0.01) || int'(period) == expected_period(tau_trim0 - 0.01),
              $sformatf("boundary tau %.4f: period read as %0d steps", tau_trim0, period));
        sweep_codes(QuantisationPs, $sformatf("boundary tau %.4f phase %0d/4", tau_trim0, phase));
      end
    end
    boundary_toggle = 1'b0;

    // trim search stops at the first code that keeps the period inside 15 cells
    trim_force = 1'b0;
    tau_trim0 = 70.0;
    tau_per_code = 0.2;
    start(cycles, "trim search");
    check(ready && cycles <= ReadyCycles + TrimCycles, $sformatf("trim search: ready after %0d cycles", cycles));
    check(trim == 2'd1, $sformatf("trim search ended at %0d, expected 1", trim));
    check(int'(period) == expected_period(84.0), $sformatf("period %0d after the trim search", period));
    sweep_codes(QuantisationPs, "trim search");

    tau_trim0 = 55.0;
    start(cycles, "trim search to 3");
    check(ready && cycles <= ReadyCycles + TrimCycles, $sformatf("trim search to 3: ready after %0d cycles", cycles));
    check(trim == 2'd3, $sformatf("trim search ended at %0d, expected 3", trim));

    // forced trim
    tau_trim0 = 70.0;
    trim_force = 1'b1;
    trim_value = 2'd3;
    start(cycles, "forced trim");
    check(ready && cycles <= ReadyCycles + 2, $sformatf("forced trim: ready after %0d cycles", cycles));
    check(trim == 2'd3, $sformatf("forced trim read back as %0d", trim));
    check(int'(period) == expected_period(112.0), $sformatf("period %0d with forced trim 3", period));

    // re-detection on command, output held low meanwhile
    trim_force = 1'b0;
    tau_trim0 = 70.0;
    start(cycles, "before re-detect");
    @(negedge clk);
    redetect = 1'b1;
    @(posedge clk);
    #1;
    check(!ready && !out_en, "output still enabled after a re-detect command");
    @(negedge clk);
    redetect = 1'b0;
    tau_trim0 = 80.0;
    wait_ready(cycles, "re-detection");
    check(ready && cycles <= ReadyCycles + TrimCycles, $sformatf("re-detection took %0d cycles", cycles));
    check(int'(period) == expected_period(96.0), $sformatf("period %0d after re-detection", period));

    // loss of lock holds the output low, and regaining it re-detects
    repeat (4) @(posedge clk);
    #1;
    check(ready, "ready dropped with lock held");
    @(negedge clk);
    lock = 1'b0;
    @(posedge clk);
    #1;
    check(!ready && !out_en, "output still enabled after loss of lock");
    hold_not_ready(6, "lock low");
    check(!out_en, "out_en high with lock low");
    @(negedge clk);
    lock = 1'b1;
    @(posedge clk);
    #1;
    check(!ready && !out_en && det, "no re-detection when lock returned");
    wait_ready(cycles, "re-detection after lock");
    check(ready && cycles <= ReadyCycles + TrimCycles, $sformatf("re-detection after lock took %0d cycles", cycles));

    // lock lost during detection keeps the output low until lock returns
    @(negedge clk);
    redetect = 1'b1;
    @(negedge clk);
    redetect = 1'b0;
    lock = 1'b0;
    hold_not_ready(ReadyCycles + TrimCycles, "lock low through detection");
    check(!out_en, "out_en high after detection with lock low");
    @(negedge clk);
    lock = 1'b1;
    wait_ready(cycles, "lock after detection");
    check(ready && cycles <= ReadyCycles + TrimCycles, $sformatf("lock after detection: ready after %0d cycles", cycles));

    // a stuck output never raises ready
    trim_force = 1'b1;
    trim_value = 2'd0;
    tau_per_code = 0.0;
    tau_trim0 = 100.3;
    output_stuck = 1'b1;
    start(cycles, "stuck output");
    check(!ready && out_en && !cal_fail,
          $sformatf("stuck output: ready %b, out_en %b, cal_fail %b", ready, out_en, cal_fail));
    hold_not_ready(WaitCycles, "stuck output");
    output_stuck = 1'b0;
    wait_ready(cycles, "output freed");
    check(ready, "ready not raised once the output toggles");

    // a reset path stuck low fails the calibration and never raises ready
    reset_missing = 1'b1;
    start(cycles, "missing reset");
    check(!ready && !out_en && cal_fail,
          $sformatf("missing reset: ready %b, out_en %b, cal_fail %b", ready, out_en, cal_fail));
    hold_not_ready(WaitCycles, "missing reset");
    check(cal_fail && !out_en, "missing reset: cal_fail or out_en changed while waiting");

    // cal_fail holds until a re-detect or lock edge
    @(negedge clk);
    redetect = 1'b1;
    @(posedge clk);
    #1;
    check(!cal_fail && det, "cal_fail held through a re-detect command");
    @(negedge clk);
    redetect = 1'b0;
    wait_ready(cycles, "re-detect with the reset still missing");
    check(cal_fail && !ready, "missing reset passed a second calibration");
    reset_missing = 1'b0;
    @(negedge clk);
    lock = 1'b0;
    @(negedge clk);
    lock = 1'b1;
    @(posedge clk);
    #1;
    check(!cal_fail && det, "cal_fail held through a lock edge");
    wait_ready(cycles, "reset restored");
    check(ready && !cal_fail && cycles <= ReadyCycles, $sformatf("reset restored: ready after %0d cycles", cycles));

    // output at exactly 13, 12.5 and 12.48 sequencer periods
    toggle_ratio(26.0);
    toggle_ratio(25.0);
    toggle_ratio(24.96);

    // asynchronous reset between edges
    @(posedge clk);
    #4;
    rst_n = 1'b0;
    #1;
    check(!ready && !out_en && !cal_fail && det && trim == 2'd0,
          "outputs not at their reset values right after reset");
    check(outputs_known(), "an output is unknown right after reset");
    #20;
    rst_n = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lapel_dcc_seq_tb failed");
    $finish;
  end

endmodule
