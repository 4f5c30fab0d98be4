// Logic with register presets for transistor decks
`timescale 1ns / 1ps

module ctrl_preset (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       overrun,
    input  logic       phase,
    input  logic       count,
    input  logic [1:0] mode,
    input  logic [9:0] dac_preset,
    input  logic [4:0] band_preset,
    input  logic [4:0] trim_preset,
    input  logic [4:0] ratio_set,
    output logic [9:0] dac,
    output logic [4:0] band,
    output logic [4:0] trim,
    output logic       cal,
    output logic       freerun,
    output logic [4:0] ratio,
    output logic       enb,
    output logic       rst
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] RATIO = 4'd1;
  localparam logic [3:0] CODE = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [2:0] WRITES = 3'd4;

  logic [2:0]  written;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;

  // Count the writes that the register block has taken
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) written <= 3'd0;
    else if (we) written <= written + 3'd1;
  end

  // Write the overrides, the ratio and last the control word, with no settling wait
  always_comb begin
    we = rst_n && written != WRITES;
    case (written)
      3'd0: begin
        addr = CODE;
        wdata = {1'b0, band_preset, dac_preset};
      end
      3'd1: begin
        addr = TRIM;
        wdata = {11'd0, trim_preset};
      end
      3'd2: begin
        addr = RATIO;
        wdata = {11'd0, ratio_set};
      end
      default: begin
        addr = CONTROL;
        wdata = {12'd0, mode, 2'b01};
      end
    endcase
  end

  logic [9:0] dac_logic;
  logic [4:0] band_logic;
  logic [4:0] trim_logic;
  logic [4:0] ratio_logic;

  pll_ctrl control (
      .ref_clk, .rst_n, .early, .overrun, .phase, .count, .addr, .wdata, .we, .rdata,
      .dac(dac_logic), .band(band_logic), .trim(trim_logic), .cal, .freerun, .ratio(ratio_logic), .enb, .rst
  );

  // Show the presets while rst is high, before the writes have reached the
  // outputs. rst is meant to hold restart, prescaler and counter then, and a
  // deck that does not connect it yet would otherwise start its ring at the
  // reset codes.
  assign dac = rst ? dac_preset : dac_logic;
  assign band = rst ? band_preset : band_logic;
  assign trim = rst ? trim_preset : trim_logic;
  assign ratio = rst ? ratio_set : ratio_logic;

endmodule
