// Loop control logic
`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int unsigned TRACK_STEP = 1
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       overrun,
    input  logic       phase,
    input  logic       count,
    input  logic [9:0] dac_preset,
    input  logic [4:0] band_preset,
    input  logic [4:0] ratio_set,
    output logic [9:0] dac,
    output logic [4:0] band,
    output logic [4:0] trim,
    output logic       cal,
    output logic       freerun,
    output logic [4:0] ratio,
    output logic       enb
);

  localparam logic [9:0] DAC_MAX = 10'd1023;
  localparam logic [4:0] TRIM_MID = 5'd16;

  logic [1:0]  reset_sync;
  logic        tracking;
  logic [4:0]  step;
  logic        late;
  logic [9:0]  dac_q;
  logic [9:0]  dac_next;
  logic [4:0]  band_q;
  logic [4:0]  ratio_q;
  logic [15:0] updates;

  // Release reset on ref so that TRACK starts on a clean edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // Gate with rst_n so that outputs in reset never wait for a ref edge
  assign tracking = rst_n && reset_sync[1];

  // Step size, driven by the gears once they exist
  assign step = 5'(TRACK_STEP);

  // An overrun window left the detector unclocked, so it counts as late
  assign late = overrun || !early;

  // Saturating step
  always_comb begin
    if (late) begin
      if (dac_q > DAC_MAX - 10'(step)) dac_next = DAC_MAX;
      else dac_next = dac_q + 10'(step);
    end else begin
      if (dac_q < 10'(step)) dac_next = 10'd0;
      else dac_next = dac_q - 10'(step);
    end
  end

  // Load presets in reset, step on the mid-window edge
  always_ff @(posedge ref_clk) begin
    if (!tracking) begin
      dac_q <= dac_preset;
      band_q <= band_preset;
      ratio_q <= ratio_set;
      updates <= '0;
    end else if (phase) begin
      dac_q <= dac_next;
      if (updates != '1) updates <= updates + 16'd1;
    end
  end

  // Show presets while in reset, before the first ref edge has loaded them
  assign dac = tracking ? dac_q : dac_preset;
  assign band = tracking ? band_q : band_preset;
  assign ratio = tracking ? ratio_q : ratio_set;

  assign trim = TRIM_MID;
  assign cal = 1'b0;
  assign freerun = 1'b0;
  // The reference and DAC stay powered from reset, so a loop restarts from
  // its presets with its bias settled; power-down waits for the register block
  assign enb = 1'b0;

endmodule
