`timescale 1ps / 1ps

module lapel_lock_detect_tb;

  localparam real ReferencePs = 8000.0;
  localparam int  LockCycles = 768;

  logic ref_clk = 1'b0;
  logic ref_rst_n = 1'b1;
  logic div_clk = 1'b0;
  logic enable = 1'b1;
  logic locked;
  logic lock_status;
  logic divider_stopped;

  int passed = 0;
  int failed = 0;

  lapel_lock_detect dut (.*);

  // lock_status is a copy of locked for clearing flops
  int status_differs = 0;

  always @(locked, lock_status) #1 if (lock_status !== locked) status_differs++;

  task automatic check(input bit condition, input string text);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", text);
    end
  endtask

  // reference, which can be stopped low
  bit      ref_running = 1'b1;
  realtime last_ref_edge = 0.0;

  initial begin
    forever begin
      #(ReferencePs / 2.0);
      if (ref_running || ref_clk) ref_clk = !ref_clk;
      if (ref_clk) last_ref_edge = $realtime;
    end
  end

  // Divider edges lie on their own time line, offset from the reference and moved by a
  // bounded random jitter each edge, as the modulator moves them in the loop.
  real divider_period_ps = ReferencePs;
  real divider_offset_ps = 0.0;
  real divider_jitter_ps = 0.0;
  bit  divider_running = 1'b1;
  int  seed = 11;

  initial begin
    real ideal;
    real jitter;
    ideal = ReferencePs / 2.0;
    forever begin
      ideal = ideal + divider_period_ps;
      if (divider_period_ps == ReferencePs) begin
        ideal = ReferencePs / 2.0 + ReferencePs * $floor((ideal - ReferencePs / 2.0) / ReferencePs + 0.5);
      end
      jitter = divider_jitter_ps * real'($dist_uniform(seed, -1000, 1000)) / 1000.0;
      while (ideal + divider_offset_ps + jitter < $realtime + 1.0) ideal = ideal + divider_period_ps;
      #(ideal + divider_offset_ps + jitter - $realtime);
      if (divider_running) div_clk = 1'b1;
      #(divider_period_ps / 2.0);
      div_clk = 1'b0;
    end
  end

  // restart the detector and return the reference cycles to lock, or -1
  task automatic acquire(input int limit, output int cycles);
    @(negedge ref_clk);
    enable = 1'b0;
    @(negedge ref_clk);
    enable = 1'b1;
    cycles = 0;
    while (!locked && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!locked) cycles = -1;
  endtask

  // count reference cycles in which lock was low
  task automatic hold(input int span, output int unlocked);
    unlocked = 0;
    repeat (span) begin
      @(posedge ref_clk);
      if (!locked) unlocked++;
    end
  endtask

  initial begin
    int cycles;
    int unlocked;
    logic [1:0] outputs;
    realtime stopped_at;

    #10;
    ref_rst_n = 1'b0;
    enable = 1'b0;
    #1;
    outputs = {locked, divider_stopped};
    check(lock_status === 1'b0, "lock_status not low during reset");
    check(!$isunknown(outputs), $sformatf("outputs %b during reset", outputs));
    #20000;
    ref_rst_n = 1'b1;

    // locked input with modulator-like jitter
    divider_offset_ps = 300.0;
    divider_jitter_ps = 1250.0;
    acquire(2000, cycles);
    $display("locked input: lock after %0d reference cycles", cycles);
    check(cycles >= LockCycles && cycles <= LockCycles + 16,
          $sformatf("locked input: lock after %0d cycles, expected %0d to %0d", cycles, LockCycles, LockCycles + 16));
    hold(4000, unlocked);
    check(unlocked == 0, $sformatf("locked input: lock low in %0d of 4000 cycles", unlocked));
    check(!divider_stopped, "locked input: divider flagged as stopped");

    // enable low clears lock at once
    @(negedge ref_clk);
    enable = 1'b0;
    #1;
    check(!locked, "lock still high with the detector disabled");

    // divider pinned 10 MHz off either way
    divider_jitter_ps = 0.0;
    divider_period_ps = 1.0e12 / 135.0e6;
    acquire(4000, cycles);
    check(cycles < 0, $sformatf("divider at 135 MHz: lock after %0d cycles", cycles));
    divider_period_ps = 1.0e12 / 115.0e6;
    acquire(4000, cycles);
    check(cycles < 0, $sformatf("divider at 115 MHz: lock after %0d cycles", cycles));

    // oscillator pinned 10 MHz off either way, which moves the divider by 0.39 MHz
    divider_period_ps = 1.0e12 / (125.0e6 + 10.0e6 / 25.6);
    acquire(8000, cycles);
    check(cycles < 0, $sformatf("oscillator 10 MHz fast: lock after %0d cycles", cycles));
    divider_period_ps = 1.0e12 / (125.0e6 - 10.0e6 / 25.6);
    acquire(8000, cycles);
    check(cycles < 0, $sformatf("oscillator 10 MHz slow: lock after %0d cycles", cycles));

    // a locked loop whose divider drifts off loses lock
    divider_period_ps = ReferencePs;
    acquire(2000, cycles);
    check(cycles > 0, "no lock before the drift");
    divider_period_ps = 1.0e12 / 126.0e6;
    hold(400, unlocked);
    check(unlocked > 0 && !locked, "lock held with the divider 1 MHz off");
    divider_period_ps = ReferencePs;

    // reference stops, lock falls within a few divider cycles and stays low after it returns
    acquire(2000, cycles);
    check(cycles > 0, "no lock before the reference stops");
    repeat (50) @(posedge ref_clk);
    ref_running = 1'b0;
    while (locked && $realtime - last_ref_edge < 1.0e6) #100;
    stopped_at = $realtime - last_ref_edge;
    $display("reference stopped: lock fell %.1f ns after the last reference edge", stopped_at / 1000.0);
    check(stopped_at <= 5.0 * ReferencePs,
          $sformatf("reference stopped: lock fell %.1f ns after the last edge", stopped_at / 1000.0));
    #100000;
    ref_running = 1'b1;
    repeat (1600) @(posedge ref_clk);
    check(!locked, "lock returned with the reference without a restart");
    acquire(2000, cycles);
    check(cycles > 0, "no lock after restarting with the reference back");

    // divider stops
    divider_running = 1'b0;
    repeat (40) @(posedge ref_clk);
    check(divider_stopped, "stopped divider not flagged");
    @(negedge ref_clk);
    enable = 1'b0;
    #1;
    check(!locked, "lock not cleared with the divider stopped");
    divider_running = 1'b1;

    // skew swept over one reference period, in 250 ps steps, with a little jitter
    divider_jitter_ps = 40.0;
    for (int step = 0; step <= 32; step++) begin
      divider_offset_ps = 250.0 * real'(step) - 4000.0;
      acquire(2000, cycles);
      hold(1500, unlocked);
      check(cycles > 0 && unlocked == 0,
            $sformatf("skew %.2f ns: lock after %0d cycles, low in %0d of 1500 after it",
                      divider_offset_ps / 1000.0, cycles, unlocked));
    end

    check(status_differs == 0, $sformatf("lock_status differed from locked %0d times", status_differs));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lapel_lock_detect_tb failed");
    $finish;
  end

endmodule
