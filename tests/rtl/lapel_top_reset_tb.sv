`timescale 1ps / 1ps

module lapel_top_reset_tb #(
    parameter bit Strict = 1'b0
);

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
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

  always #4000 ref_clk = !ref_clk;
  always #2500 div_clk = !div_clk;

  localparam int Width = 51;

  string Names[18] = '{"reg_read_data", "bias_en", "pump_en", "pump_hold", "band", "p",
                        "lock", "cal_fail", "dcc_det", "dcc_line_en", "dcc_mux1_sel",
                        "dcc_mux2_sel", "dcc_fine_load", "dcc_half_step", "dcc_trim",
                        "dcc_out_en", "dcc_ready", "dcc_cal_fail"};
  int Widths[18] = '{16, 1, 1, 1, 4, 4, 1, 1, 1, 4, 4, 4, 3, 1, 2, 1, 1, 1};

  logic [Width-1:0] outputs;
  logic [Width-1:0] unknown = '0;

  assign outputs = {reg_read_data, bias_en, pump_en, pump_hold, band, p, lock, cal_fail, dcc_det,
                    dcc_line_en, dcc_mux1_sel, dcc_mux2_sel, dcc_fine_load, dcc_half_step, dcc_trim,
                    dcc_out_en, dcc_ready, dcc_cal_fail};

  // every register address is read at each check time
  task automatic sample();
    for (int address = 0; address < 16; address++) begin
      reg_address = 4'(address);
      #1;
      for (int k = 0; k < Width; k++) begin
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
      end
    end
  endtask

  initial begin
    int count;

    // Every flop starts unknown and the reset arrives as an edge 1 ps in, before any clock
    // edge, so a flop left out of the reset stays unknown.
    #1;
    rst_n = 1'b0;
    sample();
    repeat (4) begin
      @(negedge ref_clk);
      sample();
    end

    #1300;
    rst_n = 1'b1;
    repeat (300) begin
      @(negedge ref_clk);
      sample();
    end

    count = 0;
    for (int k = 0; k < Width; k++) begin
      if (unknown[k]) count++;
    end
    $display("reset_unknowns = %0d", count);
    if (count != 0) begin
      int low;
      low = Width;
      for (int field = 0; field < 18; field++) begin
        low -= Widths[field];
        for (int k = 0; k < Widths[field]; k++) begin
          if (unknown[low + k]) $display("unknown: %s[%0d]", Names[field], k);
        end
      end
    end
    if (Strict && count != 0) $fatal(1, "lapel_top_reset_tb: outputs unknown after reset");
    $finish(0);
  end

endmodule
