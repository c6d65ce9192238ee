`timescale 1ps / 1ps

module lapel_top (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        bias_en,
    output logic        pump_en,
    output logic        pump_hold,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic        lock,
    output logic        cal_fail,
    input  logic [3:0]  dcc_cpi,
    input  logic [3:0]  dcc_crs,
    input  logic        dcc_fine,
    input  logic        dcc_cal,
    input  logic [1:0]  dcc_count,
    output logic        dcc_det,
    output logic [3:0]  dcc_line_en,
    output logic [3:0]  dcc_mux1_sel,
    output logic [3:0]  dcc_mux2_sel,
    output logic [2:0]  dcc_fine_load,
    output logic        dcc_half_step,
    output logic [1:0]  dcc_trim,
    output logic        dcc_out_en,
    output logic        dcc_ready,
    output logic        dcc_cal_fail
);

  // reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) div_reset_sync <= 2'b00;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // registers
  logic [4:0]  channel_integer;
  logic [19:0] channel_fraction;
  logic        channel_write;
  logic [3:0]  band_override;
  logic        band_override_enable;
  logic [3:0]  duty_code;
  logic        duty_redetect;
  logic        trim_force;
  logic [1:0]  trim_value;
  logic        loop_enable;
  logic        dcc_enable;
  logic        lock_ref;
  logic        lock_status_ref;
  logic        searching;
  logic        dcc_ready_ref;
  logic        dcc_cal_fail_ref;
  logic [5:0]  detect_period;
  logic [3:0]  detect_offset;

  lapel_regs registers (
      .clk(ref_clk),
      .rst_n(ref_rst_n),
      .write(reg_write),
      .address(reg_address),
      .write_data(reg_write_data),
      .read_data(reg_read_data),
      .channel_integer(channel_integer),
      .channel_fraction(channel_fraction),
      .channel_write(channel_write),
      .band_override(band_override),
      .band_override_enable(band_override_enable),
      .duty_code(duty_code),
      .duty_redetect(duty_redetect),
      .trim_force(trim_force),
      .trim_value(trim_value),
      .loop_enable(loop_enable),
      .dcc_enable(dcc_enable),
      .lock(lock_status_ref),
      .cal_fail(cal_fail),
      .searching(searching),
      .band(band),
      .dcc_ready(dcc_ready_ref),
      .dcc_cal_fail(dcc_cal_fail_ref),
      .dcc_period(detect_period),
      .dcc_offset(detect_offset)
  );

  // start-up and band search
  logic       search_enable;
  logic       search_done;
  logic       search_fail;
  logic [3:0] search_band;
  logic       loop_run;
  logic       loop_idle;
  logic       divider_stopped;

  lapel_startup startup (
      .clk(ref_clk),
      .rst_n(ref_rst_n),
      .loop_enable(loop_enable),
      .channel_write(channel_write),
      .band_override_enable(band_override_enable),
      .band_override(band_override),
      .search_done(search_done),
      .search_fail(search_fail),
      .search_band(search_band),
      .loop_idle(loop_idle),
      .lock(lock_ref),
      .divider_stopped(divider_stopped),
      .bias_en(bias_en),
      .pump_en(pump_en),
      .pump_hold(pump_hold),
      .search_enable(search_enable),
      .loop_run(loop_run),
      .band(band),
      .cal_fail(cal_fail),
      .searching(searching)
  );

  lapel_band_search band_search (
      .clk(ref_clk),
      .rst_n(ref_rst_n),
      .div_clk(div_clk),
      .div_rst_n(div_rst_n),
      .enable(search_enable),
      .target({channel_integer, channel_fraction[19:12]} + 13'(channel_fraction[11])),
      .band(search_band),
      .done(search_done),
      .fail(search_fail)
  );

  // lock detection
  // lock is driven from the divider domain, so that it falls even when the reference stops
  // loop_release is a copy of loop_run that clears the divider side asynchronously, so that
  // lock and p fall even with the divider stopped. A net that resets flops is kept apart from
  // one that is sampled.
  logic       loop_release;
  logic [1:0] lock_sync;
  logic       lock_status;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) loop_release <= 1'b0;
    else loop_release <= loop_run;
  end

  lapel_lock_detect lock_detect (
      .ref_clk(ref_clk),
      .ref_rst_n(ref_rst_n),
      .div_clk(div_clk),
      .enable(loop_release),
      .locked(lock),
      .lock_status(lock_status),
      .divider_stopped(divider_stopped)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) lock_sync <= 2'b00;
    else lock_sync <= {lock_sync[0], lock};
  end

  assign lock_ref = lock_sync[1];

  // status copy of lock
  // lock_status is a second copy of lock, kept for clearing flops. It clears the status copies
  // of lock and dcc_ready at once, because a stopped reference would leave a synchroniser on
  // its own clock reading locked. It is cleared whenever ref_rst_n is low.
  logic [1:0] lock_status_sync;

  always_ff @(posedge ref_clk or negedge lock_status) begin
    if (!lock_status) lock_status_sync <= 2'b00;
    else lock_status_sync <= {lock_status_sync[0], 1'b1};
  end

  assign lock_status_ref = lock_status_sync[1];

  // modulator
  // The channel is copied for the modulator only while the divider domain has let go of the
  // loop, so the copy is a settled value whenever the modulator runs. p starts just after a
  // divider edge but stops at once, which can leave one divider cycle of a wrong ratio before
  // the band search.
  logic [4:0]  loop_integer;
  logic [19:0] loop_fraction;
  logic [1:0]  modulator_sync;
  logic        modulator_run;
  logic        modulator_active;
  logic [1:0]  modulator_ack_sync;
  logic [3:0]  modulator_p;

  // modulator_active equals modulator_run and is the one sent back, since modulator_run
  // resets the modulator
  always_ff @(posedge div_clk or negedge loop_release) begin
    if (!loop_release) begin
      modulator_sync   <= 2'b00;
      modulator_active <= 1'b0;
    end else begin
      modulator_sync   <= {modulator_sync[0], 1'b1};
      modulator_active <= modulator_sync[0];
    end
  end

  assign modulator_run = modulator_sync[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) modulator_ack_sync <= 2'b00;
    else modulator_ack_sync <= {modulator_ack_sync[0], modulator_active};
  end

  assign loop_idle = !modulator_ack_sync[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      loop_integer  <= 5'd25;
      loop_fraction <= 20'd0;
    end else if (!loop_run && loop_idle) begin
      loop_integer  <= channel_integer;
      loop_fraction <= channel_fraction;
    end
  end

  lapel_mash111 modulator (
      .clk(div_clk),
      .rst_n(modulator_run),
      .channel_integer(loop_integer),
      .channel_fraction(loop_fraction),
      .p(modulator_p)
  );

  assign p = modulator_run ? modulator_p : 4'd0;

  // duty-cycle clock and reset
  logic       dcc_clk;
  logic       dcc_run;
  logic [1:0] dcc_reset_sync;
  logic       dcc_rst_n;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      dcc_clk <= 1'b0;
      dcc_run <= 1'b0;
    end else begin
      dcc_clk <= !dcc_clk;
      dcc_run <= dcc_enable;
    end
  end

  always_ff @(posedge dcc_clk or negedge dcc_run) begin
    if (!dcc_run) dcc_reset_sync <= 2'b00;
    else dcc_reset_sync <= {dcc_reset_sync[0], 1'b1};
  end

  assign dcc_rst_n = dcc_reset_sync[1];

  // duty settings into the dcc domain
  // A held copy is handed over with a request toggle and returned acknowledge. Both sides
  // start from the reset settings whenever the restorer is disabled.
  localparam logic [6:0] DutyReset = {2'd0, 1'b0, 4'd8};

  logic [6:0] duty_value;
  logic [6:0] duty_held;
  logic       duty_held_redetect;
  logic       redetect_pending;
  logic       duty_request;
  logic       duty_ack;
  logic [1:0] duty_ack_sync;
  logic       duty_send;

  assign duty_value = {trim_value, trim_force, duty_code};
  assign duty_send  = duty_request == duty_ack_sync[1]
                   && (duty_value != duty_held || redetect_pending || duty_redetect);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      duty_held          <= DutyReset;
      duty_held_redetect <= 1'b0;
      redetect_pending   <= 1'b0;
      duty_request       <= 1'b0;
      duty_ack_sync      <= 2'b00;
    end else begin
      duty_ack_sync <= {duty_ack_sync[0], duty_ack};
      if (!dcc_enable) begin
        duty_held          <= DutyReset;
        duty_held_redetect <= 1'b0;
        redetect_pending   <= 1'b0;
        duty_request       <= 1'b0;
      end else if (duty_send) begin
        duty_held          <= duty_value;
        duty_held_redetect <= redetect_pending || duty_redetect;
        redetect_pending   <= 1'b0;
        duty_request       <= !duty_request;
      end else if (duty_redetect) begin
        redetect_pending <= 1'b1;
      end
    end
  end

  logic [1:0] duty_request_sync;
  logic [3:0] sequencer_code;
  logic       sequencer_trim_force;
  logic [1:0] sequencer_trim_value;
  logic       sequencer_redetect;
  logic [1:0] sequencer_lock_sync;

  always_ff @(posedge dcc_clk or negedge dcc_rst_n) begin
    if (!dcc_rst_n) begin
      duty_request_sync    <= 2'b00;
      duty_ack             <= 1'b0;
      {sequencer_trim_value, sequencer_trim_force, sequencer_code} <= DutyReset;
      sequencer_redetect   <= 1'b0;
      sequencer_lock_sync  <= 2'b00;
    end else begin
      duty_request_sync   <= {duty_request_sync[0], duty_request};
      sequencer_lock_sync <= {sequencer_lock_sync[0], lock};
      sequencer_redetect  <= 1'b0;
      if (duty_request_sync[1] != duty_ack) begin
        duty_ack           <= duty_request_sync[1];
        {sequencer_trim_value, sequencer_trim_force, sequencer_code} <= duty_held;
        sequencer_redetect <= duty_held_redetect;
      end
    end
  end

  // duty-cycle sequencer
  logic       sequencer_det;
  logic       sequencer_out_en;
  logic       sequencer_ready;
  logic [5:0] sequencer_period;
  logic [3:0] sequencer_offset;

  lapel_dcc_seq duty_sequencer (
      .clk(dcc_clk),
      .rst_n(dcc_rst_n),
      .redetect(sequencer_redetect),
      .lock(sequencer_lock_sync[1]),
      .code(sequencer_code),
      .trim_force(sequencer_trim_force),
      .trim_value(sequencer_trim_value),
      .cpi(dcc_cpi),
      .crs(dcc_crs),
      .fine(dcc_fine),
      .cal(dcc_cal),
      .count(dcc_count),
      .det(sequencer_det),
      .line_en(dcc_line_en),
      .mux1_sel(dcc_mux1_sel),
      .mux2_sel(dcc_mux2_sel),
      .fine_load(dcc_fine_load),
      .half_step(dcc_half_step),
      .trim(dcc_trim),
      .out_en(sequencer_out_en),
      .ready(sequencer_ready),
      .cal_fail(dcc_cal_fail),
      .period(sequencer_period),
      .offset(sequencer_offset)
  );

  assign dcc_det = sequencer_det && dcc_rst_n;

  // The sequencer runs on the reference halved, so with the reference stopped it would hold
  // out_en and ready. Both are gated with lock from the divider domain, which falls within a
  // few divider cycles of the last reference edge.
  assign dcc_out_en = sequencer_out_en && lock;
  assign dcc_ready  = sequencer_ready && lock;

  // restorer status into the reference domain
  // period and offset hold still while ready is high, so they are copied only then
  logic [1:0] dcc_ready_sync;
  logic [1:0] dcc_cal_fail_sync;

  always_ff @(posedge ref_clk or negedge lock_status) begin
    if (!lock_status) dcc_ready_sync <= 2'b00;
    else dcc_ready_sync <= {dcc_ready_sync[0], dcc_ready};
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      dcc_cal_fail_sync <= 2'b00;
      detect_period     <= 6'd0;
      detect_offset     <= 4'd0;
    end else begin
      dcc_cal_fail_sync <= {dcc_cal_fail_sync[0], dcc_cal_fail};
      if (dcc_ready_sync[1]) begin
        detect_period <= sequencer_period;
        detect_offset <= sequencer_offset;
      end
    end
  end

  assign dcc_ready_ref    = dcc_ready_sync[1];
  assign dcc_cal_fail_ref = dcc_cal_fail_sync[1];

endmodule
