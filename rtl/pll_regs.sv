// Register block
`timescale 1ns / 1ps

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Settings
    output logic        enable,
    output logic        power_down,
    output logic [1:0]  mode,
    output logic [7:0]  settle,
    output logic [4:0]  ratio_set,
    output logic [9:0]  dac_set,
    output logic [4:0]  band_set,
    output logic [4:0]  trim_set,
    output logic [4:0]  trim_offset,
    output logic [4:0]  gain_fast,
    output logic [4:0]  gain_medium,
    output logic [4:0]  gain_slow,
    output logic [3:0]  min_changes,
    output logic [3:0]  max_run,
    output logic [7:0]  loss_run,
    output logic        control_written,
    output logic        ratio_written,

    // Status
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic [1:0]  cause,
    input  logic        trim_done,
    input  logic        exits,
    input  logic [9:0]  dac,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [4:0]  ratio,
    input  logic [4:0]  base_band,
    input  logic [2:0]  measured,
    input  logic [4:0]  measured_ratio,
    input  logic [15:0] counts_below,
    input  logic [15:0] counts_base,
    input  logic [15:0] counts_above,
    input  logic [9:0]  last_count
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] RATIO = 4'd1;
  localparam logic [3:0] CODE = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [3:0] GAINS = 4'd4;
  localparam logic [3:0] LOCK = 4'd5;
  localparam logic [3:0] STATUS = 4'd8;
  localparam logic [3:0] OUTPUTS = 4'd9;
  localparam logic [3:0] SETTINGS = 4'd10;
  localparam logic [3:0] MEASURED = 4'd11;
  localparam logic [3:0] BELOW = 4'd12;
  localparam logic [3:0] BASE = 4'd13;
  localparam logic [3:0] ABOVE = 4'd14;
  localparam logic [3:0] COUNT = 4'd15;

  logic accepted;
  logic refused;

  // Accept only writable addresses with legal values
  assign accepted = (addr == CONTROL) ? (wdata[3:2] != 2'd3 && wdata[7:4] == 4'd0) :
                    (addr == RATIO) ? (wdata >= 16'd10 && wdata <= 16'd20) :
                    (addr == CODE || addr == GAINS) ? !wdata[15] :
                    (addr == TRIM) ? (wdata[7:5] == 3'd0 && wdata[15:13] == 3'd0) :
                    (addr == LOCK);

  // Write on the reference, remembering whether the last write was refused
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      power_down <= 1'b0;
      mode <= 2'd0;
      settle <= 8'd32;
      ratio_set <= 5'd20;
      dac_set <= 10'd512;
      band_set <= 5'd16;
      trim_set <= 5'd16;
      trim_offset <= 5'd0;
      gain_fast <= 5'd16;
      gain_medium <= 5'd4;
      gain_slow <= 5'd1;
      min_changes <= 4'd8;
      max_run <= 4'd8;
      loss_run <= 8'd40;
      refused <= 1'b0;
      control_written <= 1'b0;
      ratio_written <= 1'b0;
    end else begin
      control_written <= 1'b0;
      ratio_written <= 1'b0;
      if (we) begin
        refused <= !accepted;
        if (accepted) begin
          case (addr)
            CONTROL: begin
              enable <= wdata[0];
              power_down <= wdata[1];
              mode <= wdata[3:2];
              settle <= wdata[15:8];
              control_written <= 1'b1;
            end
            RATIO: begin
              ratio_set <= wdata[4:0];
              ratio_written <= 1'b1;
            end
            CODE: begin
              dac_set <= wdata[9:0];
              band_set <= wdata[14:10];
            end
            TRIM: begin
              trim_set <= wdata[4:0];
              trim_offset <= wdata[12:8];
            end
            GAINS: begin
              gain_fast <= wdata[4:0];
              gain_medium <= wdata[9:5];
              gain_slow <= wdata[14:10];
            end
            LOCK: begin
              min_changes <= wdata[3:0];
              max_run <= wdata[7:4];
              loss_run <= wdata[15:8];
            end
            default: ;
          endcase
        end
      end
    end
  end

  // Read back
  always_comb begin
    case (addr)
      CONTROL: rdata = {settle, 4'd0, mode, power_down, enable};
      RATIO: rdata = {11'd0, ratio_set};
      CODE: rdata = {1'b0, band_set, dac_set};
      TRIM: rdata = {3'd0, trim_offset, 3'd0, trim_set};
      GAINS: rdata = {1'b0, gain_slow, gain_medium, gain_fast};
      LOCK: rdata = {loss_run, max_run, min_changes};
      STATUS: rdata = {7'd0, exits, trim_done, refused, cause, lock, state};
      OUTPUTS: rdata = {1'b0, band, dac};
      SETTINGS: rdata = {3'd0, ratio, 3'd0, trim};
      MEASURED: rdata = {3'd0, measured_ratio, measured, base_band};
      BELOW: rdata = counts_below;
      BASE: rdata = counts_base;
      ABOVE: rdata = counts_above;
      COUNT: rdata = {6'd0, last_count};
      default: rdata = 16'd0;
    endcase
  end

endmodule
