`timescale 1ps / 1ps

module lapel_startup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       loop_enable,
    input  logic       channel_write,
    input  logic       band_override_enable,
    input  logic [3:0] band_override,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [3:0] search_band,
    input  logic       loop_idle,
    input  logic       lock,
    input  logic       divider_stopped,
    output logic       bias_en,
    output logic       pump_en,
    output logic       pump_hold,
    output logic       search_enable,
    output logic       loop_run,
    output logic [3:0] band,
    output logic       cal_fail,
    output logic       searching
);

  localparam int BiasCycles = 125;

  // A loop that has not locked by then, a dead divider included, is searched again. The wait
  // is well beyond the specified lock time, so it never cuts a healthy acquisition short.
  localparam int LockWaitCycles = 4096;

  // A second loss of lock on the band that lost it last, with no CHANNEL write between, ends in
  // FAIL, since a loop pinned just past a band's reach would otherwise lock and lose for ever.
  // Lock held for 65536 cycles (524 us) forgets the first loss, so that a rare disturbance such
  // as a reference glitch is searched again each time.
  localparam int HeldCycles = 65536;

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    RESTART,
    SEARCH,
    RELEASE,
    ACQUIRE,
    LOCKED,
    FAIL
  } state_t;

  state_t      state;
  state_t      next_state;
  logic [11:0] timer;
  logic [15:0] held;
  logic        lost_once;
  logic [3:0]  lost_band;
  logic        repeat_loss;

  assign repeat_loss = lost_once && lost_band == band;

  // next state
  always_comb begin
    next_state = state;
    case (state)
      OFF:     if (loop_enable) next_state = BIAS;
      BIAS:    if (timer == 12'(BiasCycles - 1)) next_state = SEARCH;
      RESTART: next_state = SEARCH;
      SEARCH: begin
        if (band_override_enable || (search_done && !search_fail)) next_state = RELEASE;
        else if (search_done) next_state = FAIL;
      end
      RELEASE: if (loop_idle) next_state = ACQUIRE;
      ACQUIRE: begin
        if (lock) next_state = LOCKED;
        else if (timer == 12'(LockWaitCycles - 1)) next_state = RESTART;
      end
      LOCKED: begin
        if ((!lock || divider_stopped) && repeat_loss) next_state = FAIL;
        else if (!lock || divider_stopped) next_state = RESTART;
      end
      default: ;
    endcase

    if (channel_write && state != OFF && state != BIAS) next_state = RESTART;
    if (!loop_enable) next_state = OFF;
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= BIAS;
      timer         <= 12'd0;
      bias_en       <= 1'b1;
      pump_en       <= 1'b0;
      pump_hold     <= 1'b1;
      search_enable <= 1'b0;
      loop_run      <= 1'b0;
      band          <= 4'd8;
      cal_fail      <= 1'b0;
      searching     <= 1'b0;
      held          <= 16'd0;
      lost_once     <= 1'b0;
      lost_band     <= 4'd0;
    end else begin
      state <= next_state;
      timer <= (next_state == state) ? timer + 12'd1 : 12'd0;

      bias_en       <= next_state != OFF;
      pump_en       <= next_state == ACQUIRE || next_state == LOCKED;
      pump_hold     <= next_state != OFF && next_state != ACQUIRE && next_state != LOCKED;
      search_enable <= next_state == SEARCH;
      loop_run      <= next_state == ACQUIRE || next_state == LOCKED;
      cal_fail      <= next_state == FAIL;
      searching     <= next_state == RESTART || next_state == SEARCH;

      if (state == SEARCH) band <= band_override_enable ? band_override : search_band;

      // losses of lock
      if (state == LOCKED && next_state == LOCKED && held != 16'(HeldCycles - 1)) held <= held + 16'd1;
      else held <= 16'd0;
      if (channel_write || next_state == OFF || held == 16'(HeldCycles - 1)) begin
        lost_once <= 1'b0;
      end else if (state == LOCKED && next_state == RESTART) begin
        lost_once <= 1'b1;
        lost_band <= band;
      end
    end
  end

endmodule
