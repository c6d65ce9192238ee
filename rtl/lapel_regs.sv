`timescale 1ps / 1ps

module lapel_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic [4:0]  channel_integer,
    output logic [19:0] channel_fraction,
    output logic        channel_write,
    output logic [3:0]  band_override,
    output logic        band_override_enable,
    output logic [3:0]  duty_code,
    output logic        duty_redetect,
    output logic        trim_force,
    output logic [1:0]  trim_value,
    output logic        loop_enable,
    output logic        dcc_enable,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        searching,
    input  logic [3:0]  band,
    input  logic        dcc_ready,
    input  logic        dcc_cal_fail,
    input  logic [5:0]  dcc_period,
    input  logic [3:0]  dcc_offset
);

  localparam logic [3:0] Channel      = 4'd0;
  localparam logic [3:0] FractionLow  = 4'd1;
  localparam logic [3:0] FractionHigh = 4'd2;
  localparam logic [3:0] Band         = 4'd3;
  localparam logic [3:0] Duty         = 4'd4;
  localparam logic [3:0] Enable       = 4'd5;
  localparam logic [3:0] Status       = 4'd6;
  localparam logic [3:0] Detect       = 4'd7;

  logic [15:0] fraction_low;
  logic [3:0]  fraction_high;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel_integer      <= 5'd25;
      channel_fraction     <= 20'd0;
      channel_write        <= 1'b0;
      fraction_low         <= 16'd0;
      fraction_high        <= 4'd0;
      band_override        <= 4'd0;
      band_override_enable <= 1'b0;
      duty_code            <= 4'd8;
      duty_redetect        <= 1'b0;
      trim_force           <= 1'b0;
      trim_value           <= 2'd0;
      loop_enable          <= 1'b1;
      dcc_enable           <= 1'b1;
    end else begin
      channel_write <= 1'b0;
      duty_redetect <= 1'b0;

      if (write) begin
        case (address)
          Channel: begin
            channel_integer  <= write_data[4:0];
            channel_fraction <= {fraction_high, fraction_low};
            channel_write    <= 1'b1;
          end
          FractionLow:  fraction_low <= write_data;
          FractionHigh: fraction_high <= write_data[3:0];
          Band: begin
            band_override        <= write_data[3:0];
            band_override_enable <= write_data[4];
          end
          Duty: begin
            duty_code     <= write_data[3:0];
            duty_redetect <= write_data[4];
            trim_force    <= write_data[5];
            trim_value    <= write_data[7:6];
          end
          Enable: begin
            loop_enable <= write_data[0];
            dcc_enable  <= write_data[1];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (address)
      Channel:      read_data = {11'd0, channel_integer};
      FractionLow:  read_data = fraction_low;
      FractionHigh: read_data = {12'd0, fraction_high};
      Band:         read_data = {11'd0, band_override_enable, band_override};
      Duty:         read_data = {8'd0, trim_value, trim_force, 1'b0, duty_code};
      Enable:       read_data = {14'd0, dcc_enable, loop_enable};
      Status:       read_data = {7'd0, dcc_cal_fail, dcc_ready, band, searching, cal_fail, lock};
      Detect:       read_data = {6'd0, dcc_offset, dcc_period};
      default:      read_data = 16'd0;
    endcase
  end

endmodule
