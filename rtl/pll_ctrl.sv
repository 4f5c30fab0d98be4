// Loop control logic
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        overrun,
    input  logic        phase,
    input  logic        count,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [9:0]  dac,
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic        cal,
    output logic        freerun,
    output logic [4:0]  ratio,
    output logic        enb,
    output logic        rst
);

  logic [15:0] rdata_q;
  logic [9:0]  dac_q;
  logic [4:0]  band_q;
  logic [4:0]  trim_q;
  logic        cal_q;
  logic        freerun_q;
  logic [4:0]  ratio_q;
  logic        enb_q;
  logic        rst_q;

  logic [2:0]  count_sync;
  logic        count_rise;

  logic        enable;
  logic        power_down;
  logic [1:0]  mode;
  logic [7:0]  settle;
  logic [4:0]  ratio_set;
  logic [9:0]  dac_set;
  logic [4:0]  band_set;
  logic [4:0]  trim_set;
  logic [4:0]  trim_offset;
  logic [4:0]  gain_fast;
  logic [4:0]  gain_medium;
  logic [4:0]  gain_slow;
  logic [3:0]  min_changes;
  logic [3:0]  max_run;
  logic [7:0]  loss_run;
  logic        control_written;
  logic        ratio_written;

  logic        load;
  logic [9:0]  load_code;
  logic        start;
  logic [1:0]  start_gear;
  logic        run;
  logic        tracking;
  logic        handover;
  logic        rail;
  logic        lock;
  logic        loss;
  logic        hop_faster;
  logic        hop_slower;

  logic [2:0]  state;
  logic [1:0]  cause;
  logic        trim_done;
  logic        exits;
  logic [4:0]  base_band;
  logic [2:0]  measured;
  logic [4:0]  measured_ratio;
  logic [15:0] counts_below;
  logic [15:0] counts_base;
  logic [15:0] counts_above;
  logic [9:0]  last_count;

  // Synchronise count, which comes from the ring's clock domain
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) count_sync <= 3'd0;
    else count_sync <= {count_sync[1:0], count};
  end

  assign count_rise = count_sync[1] && !count_sync[2];

  pll_regs registers (
      .clk(ref_clk), .rst_n, .addr, .wdata, .we, .rdata(rdata_q),
      .enable, .power_down, .mode, .settle, .ratio_set, .dac_set, .band_set, .trim_set, .trim_offset,
      .gain_fast, .gain_medium, .gain_slow, .min_changes, .max_run, .loss_run,
      .control_written, .ratio_written,
      .state, .lock, .cause, .trim_done, .exits, .dac(dac_q), .band(band_q), .trim(trim_q), .ratio(ratio_q),
      .base_band, .measured, .measured_ratio, .counts_below, .counts_base, .counts_above, .last_count
  );

  // phase is high from a restart edge to the mid-window edge, so it reads
  // high at the mid-window edge itself
  pll_seq sequencer (
      .clk(ref_clk), .rst_n, .tick(phase), .early, .count_rise,
      .enable, .power_down, .mode, .settle, .ratio_set, .dac_set, .band_set, .trim_set, .trim_offset,
      .control_written, .ratio_written,
      .dac(dac_q), .handover, .rail, .lock, .loss, .hop_faster, .hop_slower,
      .load, .load_code, .start, .start_gear, .run, .tracking,
      .band(band_q), .trim(trim_q), .cal(cal_q), .freerun(freerun_q), .ratio(ratio_q), .enb(enb_q), .rst(rst_q),
      .state, .cause, .trim_done, .exits, .base_band, .measured, .measured_ratio,
      .counts_below, .counts_base, .counts_above, .last_count
  );

  pll_loop accumulator (
      .clk(ref_clk), .rst_n, .tick(phase), .load, .load_code, .start, .start_gear, .run, .tracking,
      .early, .overrun, .gain_fast, .gain_medium, .gain_slow, .min_changes, .max_run, .loss_run,
      .dac(dac_q), .handover, .rail, .lock, .loss, .hop_faster, .hop_slower
  );

  // Show reset values while rst_n is low, before any reference edge has
  // reached the flops, so the analog blocks never see an unknown level
  assign rdata = rst_n ? rdata_q : 16'd0;
  assign dac = rst_n ? dac_q : 10'd512;
  assign band = rst_n ? band_q : 5'd16;
  assign trim = rst_n ? trim_q : 5'd16;
  assign cal = rst_n && cal_q;
  assign freerun = rst_n && freerun_q;
  assign ratio = rst_n ? ratio_q : 5'd20;
  assign enb = rst_n && enb_q;
  assign rst = !rst_n || rst_q;

endmodule
