`timescale 1ns / 1ps

// Ports are listed inputs first, then outputs, in the order of the d_cosim instance.
module retune_top #(
    parameter int First0  = 5,
    parameter int Stride0 = 1,
    parameter int Count0  = 7,
    parameter int First1  = 5,
    parameter int Stride1 = 1,
    parameter int Count1  = 7,
    parameter int First2  = 5,
    parameter int Stride2 = 1,
    parameter int Count2  = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lock,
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
    output logic       done,
    output logic       finished,
    output logic [1:0] segment,
    output logic [5:0] period,
    output logic [3:0] offset
);

  logic [3:0] code;
  logic [3:0] code_held;
  logic [2:0] index;
  logic       last;
  logic       started;
  logic [1:0] lock_sync;
  logic       lock_seen;
  logic       sequencer_out_en;
  logic       sequencer_ready;
  logic       out_en;

  // lock into the sequencer's domain and the output gating, as lapel_top has them
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lock_sync <= 2'b00;
    else lock_sync <= {lock_sync[0], lock};
  end

  lapel_dcc_seq sequencer (
      .clk, .rst_n, .redetect(1'b0), .lock(lock_sync[1]), .code, .trim_force(1'b0), .trim_value(2'd0),
      .cpi(~cpi_n), .crs(~crs_n), .fine(~fine_n), .cal(~cal_n), .count(~count_n),
      .det, .line_en, .mux1_sel, .mux2_sel, .fine_load, .half_step, .trim, .out_en(sequencer_out_en),
      .ready(sequencer_ready), .cal_fail, .period, .offset
  );

  assign out_en = sequencer_out_en && lock;
  assign ready  = sequencer_ready && lock;

  // code stepper, one segment a lock
  // Each segment keeps the last code until ready, then gives its codes one sequencer cycle each,
  // as bench duty's stepper does. A fall of the synchronised lock starts the next segment.
  logic [3:0] first;
  logic [2:0] stride;
  logic [2:0] count;

  always_comb begin
    case (segment)
      2'd0:    begin first = 4'(First0); stride = 3'(Stride0); count = 3'(Count0); end
      2'd1:    begin first = 4'(First1); stride = 3'(Stride1); count = 3'(Count1); end
      default: begin first = 4'(First2); stride = 3'(Stride2); count = 3'(Count2); end
    endcase
  end

  assign code = (ready || started) ? first + 4'(index) * 4'(stride) : code_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      segment   <= 2'd0;
      lock_seen <= 1'b0;
      code_held <= 4'd8;
      index     <= 3'd0;
      last      <= 1'b0;
      started   <= 1'b0;
      done      <= 1'b0;
    end else begin
      lock_seen <= lock_sync[1];
      code_held <= code;
      if (lock_seen && !lock_sync[1]) begin
        segment <= segment + 2'd1;
        index   <= 3'd0;
        last    <= 1'b0;
        started <= 1'b0;
        done    <= 1'b0;
      end else if (ready && !done) begin
        started <= 1'b1;
        if (index + 3'd1 < count) index <= index + 3'd1;
        else if (!last) last <= 1'b1;
        else done <= 1'b1;
      end
    end
  end

  assign finished = done && segment == 2'd2;

  assign det_n       = !det;
  assign line_en_n   = ~line_en;
  assign mux1_sel_n  = ~mux1_sel;
  assign mux2_sel_n  = ~mux2_sel;
  assign fine_load_n = ~fine_load;
  assign half_step_n = !half_step;
  assign trim_n      = ~trim;
  assign out_en_n    = !out_en;

endmodule
