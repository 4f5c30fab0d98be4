// Reset test of the whole logic
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam int RESET_PERIODS = 8;
  localparam int RUN_PERIODS = 64;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        overrun = 1'b0;
  logic        phase = 1'b0;
  logic        count = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [9:0]  dac;
  logic [4:0]  band;
  logic [4:0]  trim;
  logic        cal;
  logic        freerun;
  logic [4:0]  ratio;
  logic        enb;
  logic        rst;

  int unknown = 0;
  int samples = 0;

  pll_ctrl dut (.*);

  always #5 ref_clk = !ref_clk;

  // Icarus 13 reports $isunknown of some concatenations as 1, so each output is reduced on its own
  task automatic check(input string when);
    int found;
    found = 0;
    if ((^dac) === 1'bx) begin found++; $display("unknown dac (%b) %s", dac, when); end
    if ((^band) === 1'bx) begin found++; $display("unknown band (%b) %s", band, when); end
    if ((^trim) === 1'bx) begin found++; $display("unknown trim (%b) %s", trim, when); end
    if ((^cal) === 1'bx) begin found++; $display("unknown cal %s", when); end
    if ((^freerun) === 1'bx) begin found++; $display("unknown freerun %s", when); end
    if ((^ratio) === 1'bx) begin found++; $display("unknown ratio (%b) %s", ratio, when); end
    if ((^enb) === 1'bx) begin found++; $display("unknown enb %s", when); end
    if ((^rst) === 1'bx) begin found++; $display("unknown rst %s", when); end
    if ((^rdata) === 1'bx) begin found++; $display("unknown rdata (%b) at address %0d %s", rdata, addr, when); end
    unknown += found;
    samples++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("pll_ctrl reset test");

    // Outputs with reset asserted from time 0, before any reference edge
    #1;
    check("before the first reference edge");
    if (rst !== 1'b1) begin unknown++; $display("rst not asserted in reset"); end

    // Outputs over reference periods in reset, restart phase toggling as the restart block does
    for (int k = 0; k < RESET_PERIODS; k++) begin
      @(posedge ref_clk);
      #0.2 phase = !phase;
      #1 check($sformatf("in reset, period %0d", k));
    end

    // Every register reads back a known value after release
    rst_n = 1'b1;
    for (int k = 0; k < 16; k++) begin
      @(posedge ref_clk);
      #0.2 phase = !phase;
      addr = 4'(k);
      #1 check($sformatf("after release, reading address %0d", k));
    end
    if (rst !== 1'b1) begin unknown++; $display("rst released before the logic was enabled"); end

    // The logic idles in reset with the bus quiet
    for (int k = 0; k < RUN_PERIODS; k++) begin
      @(posedge ref_clk);
      #0.2 phase = !phase;
      count = k[2];
      #1 check($sformatf("idle period %0d", k));
    end

    // Enabled, through start and into the band search
    @(posedge ref_clk);
    #0.2 phase = !phase;
    addr = 4'd0;
    wdata = 16'h0101;
    we = 1'b1;
    @(posedge ref_clk);
    #0.2 phase = !phase;
    we = 1'b0;
    addr = 4'd8;
    for (int k = 0; k < RUN_PERIODS; k++) begin
      @(posedge ref_clk);
      #0.2 phase = !phase;
      count = k[2];
      #1 check($sformatf("enabled period %0d", k));
    end
    if (freerun !== 1'b1 || rst !== 1'b0) begin
      unknown++;
      $display("not in the band search after start (freerun %b, rst %b)", freerun, rst);
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
