`timescale 1ns / 1ps

module lapel_dcc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       redetect,
    input  logic       lock,
    input  logic [3:0] code,
    input  logic       trim_force,
    input  logic [1:0] trim_value,
    input  logic [3:0] cpi,
    input  logic [3:0] crs,
    input  logic       fine,
    input  logic       cal,
    input  logic [1:0] count,
    output logic       det,
    output logic [3:0] line_en,
    output logic [3:0] mux1_sel,
    output logic [3:0] mux2_sel,
    output logic [2:0] fine_load,
    output logic       half_step,
    output logic [1:0] trim,
    output logic       out_en,
    output logic       ready,
    output logic       cal_fail,
    output logic [5:0] period,
    output logic [3:0] offset
);

  typedef enum logic [2:0] {
    TRIM,
    COARSE,
    FINE_MID,
    FINE_LAST,
    CAL,
    RUN,
    FAIL
  } state_t;

  localparam logic signed [3:0] CalReach = 4'sd6;

  state_t            state;
  logic              sampled;
  logic   [1:0]      quarter;
  logic   [3:0]      bc;
  logic   [1:0]      bf;
  logic   [1:0]      fine_step;
  logic signed [3:0] cal_step;
  logic              cal_up;
  logic signed [3:0] corr;
  logic              lock_q;
  logic              redetect_q;
  logic   [1:0]      count_held;
  logic              run_armed;
  logic              toggled;

  // One flop takes each detector output on the falling edge, 8 ns after the controls change, and
  // the next rising edge decides on it, so a test holds its controls for one cycle. A detector
  // only toggles while the period sits within jitter of a decision boundary, where either answer
  // is within the quantisation.
  logic [3:0] cpi_s;
  logic [3:0] crs_s;
  logic       fine_s;
  logic       cal_s;
  logic [1:0] count_s;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled <= 1'b0;
      cpi_s   <= 4'b1111;
      crs_s   <= 4'b1111;
      fine_s  <= 1'b1;
      cal_s   <= 1'b0;
      count_s <= 2'd0;
    end else begin
      sampled <= 1'b1;
      cpi_s   <= cpi;
      crs_s   <= crs;
      fine_s  <= fine;
      cal_s   <= cal;
      count_s <= count;
    end
  end

  // detector counts
  logic [1:0] cpi_quarter;
  logic [2:0] crs_early;
  logic       overflow;

  assign cpi_quarter = 2'(!cpi_s[0]) + 2'(!cpi_s[1]) + 2'(!cpi_s[2]);
  assign crs_early   = 3'(!crs_s[0]) + 3'(!crs_s[1]) + 3'(!crs_s[2]) + 3'(!crs_s[3]);
  assign overflow    = !cpi_s[3];

  // next state
  state_t            state_next;
  logic   [1:0]      trim_next;
  logic   [1:0]      quarter_next;
  logic   [3:0]      bc_next;
  logic   [1:0]      bf_next;
  logic   [1:0]      fine_step_next;
  logic signed [3:0] cal_step_next;
  logic              cal_up_next;
  logic signed [3:0] corr_next;

  always_comb begin
    state_next     = state;
    trim_next      = trim;
    quarter_next   = quarter;
    bc_next        = bc;
    bf_next        = bf;
    fine_step_next = fine_step;
    cal_step_next  = cal_step;
    cal_up_next    = cal_up;
    corr_next      = corr;

    if ((redetect && !redetect_q) || (lock && !lock_q)) begin
      state_next = TRIM;
      trim_next  = trim_force ? trim_value : 2'd0;
    end else if (sampled) begin
      // every decision below changes the controls and starts a new test
      case (state)
        TRIM: begin
          if (trim_force && trim != trim_value) begin
            trim_next = trim_value;
          end else if (!trim_force && overflow && trim != 2'd3) begin
            trim_next = trim + 2'd1;
          end else begin
            quarter_next = cpi_quarter;
            state_next   = COARSE;
          end
        end

        COARSE: begin
          if (crs_early == 3'd0) bc_next = (quarter == 2'd0) ? 4'd0 : {quarter, 2'd0} - 4'd1;
          else bc_next = {quarter, 2'd0} + 4'(crs_early) - 4'd1;
          state_next = FINE_MID;
        end

        FINE_MID: begin
          fine_step_next = fine_s ? 2'd1 : 2'd3;
          state_next     = FINE_LAST;
        end

        FINE_LAST: begin
          if (fine_step == 2'd1) bf_next = fine_s ? 2'd0 : 2'd1;
          else bf_next = fine_s ? 2'd2 : 2'd3;
          cal_step_next = 4'sd0;
          state_next    = CAL;
        end

        // Reset pulse against the next set edge, stepping the setting around one period. The
        // boundary lies between the last two settings, and corr is the lower one, so that
        // 2 corr + 1 quarter steps is their midpoint.
        CAL: begin
          if (cal_step == 4'sd0) begin
            cal_up_next   = cal_s;
            cal_step_next = cal_s ? 4'sd1 : -4'sd1;
          end else if (cal_up && (!cal_s || cal_step == CalReach)) begin
            corr_next  = cal_step - 4'sd1;
            state_next = RUN;
          end else if (!cal_up && cal_s) begin
            corr_next  = cal_step;
            state_next = RUN;
          end else if (!cal_up && cal_step == -CalReach) begin
            // cal never read 1 on the way down, so no reset reached the output flop
            corr_next  = 4'sd0;
            state_next = FAIL;
          end else begin
            cal_step_next = cal_up ? cal_step + 4'sd1 : cal_step - 4'sd1;
          end
        end

        FAIL: state_next = FAIL;

        default: state_next = RUN;
      endcase
    end
  end

  // delay setting in half fine steps, for the next state
  // The reset path's lateness grows with its delay, so the check at one period is folded into the
  // period itself: code * (4P + 2 + C) / 32, with C = 2 corr + 1 in quarter steps, by shifts and adds.
  // The controls are decoded from the next state and the incoming code, and are loaded on the
  // edge that loads the state, so that they leave the sequencer straight from flops.
  logic signed [4:0] quarter_corr;
  logic [6:0]  odd_period;
  logic [8:0]  path_period;
  logic [12:0] product;
  logic [6:0]  share;
  logic [7:0]  setting;
  logic [6:0]  half_steps;

  assign odd_period   = {bc_next, bf_next, 1'b1};
  assign quarter_corr = {corr_next, 1'b1};
  assign path_period  = 9'({odd_period, 1'b0}) + 9'(quarter_corr);
  assign product      = (code[0] ? 13'(path_period)      : 13'd0)
                      + (code[1] ? 13'(path_period) << 1 : 13'd0)
                      + (code[2] ? 13'(path_period) << 2 : 13'd0)
                      + (code[3] ? 13'(path_period) << 3 : 13'd0);
  assign share        = 7'((product + 13'd16) >> 5);

  logic [6:0] step_base;

  assign step_base  = (state_next == CAL) ? odd_period : share;
  assign setting    = 8'(step_base) + ((state_next == CAL) ? 8'(signed'(cal_step_next)) : 8'd0);
  assign half_steps = setting[7] ? 7'd0 : setting[6:0];

  // half-step count to line controls: D = ceil(half_steps / 2) fine steps, and the
  // half step on the set path takes back half a step when the count is odd
  logic [6:0] steps_wanted;
  logic [3:0] delay_coarse;
  logic [1:0] delay_fine;

  assign steps_wanted = 7'((8'(half_steps) + 8'd1) >> 1);
  assign delay_coarse = (steps_wanted > 7'd63) ? 4'd15 : steps_wanted[5:2];
  assign delay_fine   = (steps_wanted > 7'd63) ? 2'd3 : steps_wanted[1:0];

  // control decode
  logic [3:0] tap;
  logic [1:0] loads;

  always_comb begin
    tap   = 4'd0;
    loads = 2'd0;
    case (state_next)
      TRIM:      tap = 4'd0;
      COARSE:    tap = {quarter_next, 2'd0};
      FINE_MID:  begin tap = bc_next; loads = 2'd2; end
      FINE_LAST: begin tap = bc_next; loads = fine_step_next; end
      default:   begin tap = delay_coarse; loads = delay_fine; end
    endcase
  end

  // controls, reset to the decode of TRIM
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det       <= 1'b1;
      half_step <= 1'b0;
      mux1_sel  <= 4'b0001;
      mux2_sel  <= 4'b0001;
      fine_load <= 3'b000;
      line_en   <= 4'b1111;
    end else begin
      det       <= state_next == TRIM || state_next == COARSE || state_next == FINE_MID
                || state_next == FINE_LAST;
      half_step <= (state_next == CAL || state_next == RUN) && half_steps[0];
      mux1_sel  <= 4'b0001 << tap[3:2];
      mux2_sel  <= 4'b0001 << tap[1:0];
      fine_load <= {loads == 2'd3, loads >= 2'd2, loads != 2'd0};
      line_en   <= (state_next == TRIM) ? 4'b1111 : 4'b1111 >> (2'd3 - tap[3:2]);
    end
  end

  assign out_en    = state == RUN && lock_q;
  assign ready     = out_en && toggled;
  assign cal_fail  = state == FAIL;

  assign period = {bc, bf};
  assign offset = corr;

  // toggle check
  // The output's own Gray counter is watched rather than the output, because at N = 26 the word
  // clock is exactly 13 sequencer periods and a sample of the output reads one level every cycle.
  // The first comparison waits one cycle in RUN, so that both samples were taken with out_en high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_held <= 2'd0;
      run_armed  <= 1'b0;
      toggled    <= 1'b0;
    end else begin
      count_held <= count_s;
      if (state != RUN || !lock_q) begin
        run_armed <= 1'b0;
        toggled   <= 1'b0;
      end else if (!run_armed) begin
        run_armed <= 1'b1;
      end else if (count_s != count_held) begin
        toggled <= 1'b1;
      end
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= TRIM;
      trim       <= 2'd0;
      quarter    <= 2'd0;
      bc         <= 4'd0;
      bf         <= 2'd0;
      fine_step  <= 2'd0;
      cal_step   <= 4'sd0;
      cal_up     <= 1'b0;
      corr       <= 4'sd0;
      lock_q     <= 1'b1;
      redetect_q <= 1'b1;
    end else begin
      state      <= state_next;
      trim       <= trim_next;
      quarter    <= quarter_next;
      bc         <= bc_next;
      bf         <= bf_next;
      fine_step  <= fine_step_next;
      cal_step   <= cal_step_next;
      cal_up     <= cal_up_next;
      corr       <= corr_next;
      lock_q     <= lock;
      redetect_q <= redetect;
    end
  end

endmodule
