// Preset wrapper test
`timescale 1ns / 1ps

module ctrl_preset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b1;
  logic       overrun = 1'b0;
  logic       phase = 1'b0;
  logic       count = 1'b0;
  logic [1:0] mode = 2'd1;
  logic [9:0] dac_preset = 10'd208;
  logic [4:0] band_preset = 5'd3;
  logic [4:0] trim_preset = 5'd9;
  logic [4:0] ratio_set = 5'd13;
  logic [9:0] dac;
  logic [4:0] band;
  logic [4:0] trim;
  logic       cal;
  logic       freerun;
  logic [4:0] ratio;
  logic       enb;
  logic       rst;

  int mismatches = 0;

  ctrl_preset dut (.*);

  // Reference as in the loop deck, first rising edge at 2.14 ns
  initial begin
    #2.14;
    forever begin
      ref_clk = 1'b1;
      #5 ref_clk = 1'b0;
      #5;
    end
  end

  always @(posedge ref_clk) phase <= #0.2 !phase;

  task automatic expect_presets(input string when);
    if (dac !== dac_preset || band !== band_preset || trim !== trim_preset || ratio !== ratio_set) begin
      mismatches++;
      $display("%s: dac %0d band %0d trim %0d ratio %0d", when, dac, band, trim, ratio);
    end
  endtask

  // Release reset between two reference edges, then check each mode's state and codes
  task automatic run(input logic [1:0] run_mode, input logic [2:0] state);
    rst_n = 1'b0;
    mode = run_mode;
    repeat (2) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    expect_presets("in reset");
    repeat (8) @(posedge ref_clk);
    #1;
    if (rst !== 1'b0 || dut.control.sequencer.state !== state) begin
      mismatches++;
      $display("mode %0d: rst %b, state %0d", run_mode, rst, dut.control.sequencer.state);
    end
    expect_presets($sformatf("mode %0d after the writes", run_mode));
    if (dut.dac_logic !== dac_preset || dut.band_logic !== band_preset || dut.trim_logic !== trim_preset ||
        dut.ratio_logic !== ratio_set) begin
      mismatches++;
      $display("mode %0d: the logic's own outputs differ from the presets", run_mode);
    end
  endtask

  initial begin
    $display("ctrl_preset test");
    run(2'd1, 3'd7);
    run(2'd2, 3'd5);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
