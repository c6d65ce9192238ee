`timescale 1ns / 1ps

// Ports are listed inputs first, then outputs, in the order of the d_cosim instance.
module dcc_bench_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lock,
    input  logic       redetect,
    input  logic       trim_force,
    input  logic [1:0] trim_value,
    input  logic [3:0] code_first,
    input  logic [2:0] code_stride,
    input  logic [2:0] code_count,
    input  logic       second_pass,
    input  logic [3:0] cpi_n,
    input  logic [3:0] crs_n,
    input  logic       fine_n,
    input  logic       cal_n,
    input  logic [1:0] count_n,
    output logic       det,
    output logic       det_n,
    output logic [3:0] line_en,
    output logic [3:0] line_en_n,
    output logic [3:0] mux1_sel,
    output logic [3:0] mux1_sel_n,
    output logic [3:0] mux2_sel,
    output logic [3:0] mux2_sel_n,
    output logic [2:0] fine_load,
    output logic [2:0] fine_load_n,
    output logic       half_step,
    output logic       half_step_n,
    output logic [1:0] trim,
    output logic [1:0] trim_n,
    output logic       out_en_n,
    output logic       ready,
    output logic       cal_fail,
    output logic       swap,
    output logic       done,
    output logic [5:0] period,
    output logic [3:0] offset
);

  logic [3:0] code;
  logic [2:0] index;
  logic       last;
  logic       out_en;

  lapel_dcc_seq sequencer (
      .clk, .rst_n, .redetect, .lock, .code, .trim_force, .trim_value,
      .cpi(~cpi_n), .crs(~crs_n), .fine(~fine_n), .cal(~cal_n), .count(~count_n),
      .det, .line_en, .mux1_sel, .mux2_sel, .fine_load, .half_step, .trim, .out_en, .ready,
      .cal_fail, .period, .offset
  );

  // code stepper
  // The sequencer registers the code, so a code takes effect one cycle after it changes here.
  // The swap to the second input waits until the last code of the first pass has had its cycle.
  assign code = code_first + 4'(index) * 4'(code_stride);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= 3'd0;
      last  <= 1'b0;
      swap  <= 1'b0;
      done  <= 1'b0;
    end else if (ready && !done) begin
      if (index + 3'd1 < code_count) begin
        index <= index + 3'd1;
      end else if (!last) begin
        last <= 1'b1;
      end else if (second_pass && !swap) begin
        swap  <= 1'b1;
        index <= 3'd0;
        last  <= 1'b0;
      end else begin
        done <= 1'b1;
      end
    end
  end

  assign det_n       = !det;
  assign line_en_n   = ~line_en;
  assign mux1_sel_n  = ~mux1_sel;
  assign mux2_sel_n  = ~mux2_sel;
  assign fine_load_n = ~fine_load;
  assign half_step_n = !half_step;
  assign trim_n      = ~trim;
  assign out_en_n    = !out_en;

endmodule
