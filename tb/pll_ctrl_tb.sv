// Accumulator testbench
`timescale 1ns / 1ps

module pll_ctrl_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       overrun = 1'b0;
  logic       phase = 1'b0;
  logic       count = 1'b0;
  logic [9:0] dac_preset = 10'd512;
  logic [4:0] band_preset = 5'd16;
  logic [4:0] ratio_set = 5'd20;
  logic [9:0] dac;
  logic [4:0] band;
  logic [4:0] trim;
  logic       cal;
  logic       freerun;
  logic [4:0] ratio;
  logic       enb;

  int passed = 0;
  int failed = 0;

  pll_ctrl dut (.*);

  // Reference and restart phase, with a restart block's clock-to-q
  always #5 ref_clk = !ref_clk;

  always @(posedge ref_clk) phase <= #0.2 !phase;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s (dac=%0d band=%0d ratio=%0d trim=%0d enb=%b)",
               $time, what, dac, band, ratio, trim, enb);
    end
  endtask

  // Icarus 13 reports $isunknown of some concatenations as 1, so reduce with XOR instead
  function automatic logic outputs_known();
    outputs_known = ((^{dac, band, trim, cal, freerun, ratio, enb}) !== 1'bx);
  endfunction

  // Wait for the next edge of the given phase and settle past it
  task automatic next_edge(input logic mid_window);
    do @(posedge ref_clk); while (phase !== mid_window);
    #1;
  endtask

  // Run windows with a fixed decision and check one step per window
  task automatic run_windows(input int windows, input logic is_early, input logic is_overrun,
                             input string label);
    int expected;
    for (int k = 0; k < windows; k++) begin
      expected = dac;
      next_edge(1'b0);
      check({label, ": no change on the restart edge"}, dac == expected);
      expected = dac;
      early = is_early;
      overrun = is_overrun;
      next_edge(1'b1);
      if (is_early && !is_overrun) expected = (expected == 0) ? 0 : expected - 1;
      else expected = (expected == 1023) ? 1023 : expected + 1;
      check({label, ": one step on the mid-window edge"}, dac == expected);
      check({label, ": outputs known"}, outputs_known());
    end
  endtask

  task automatic apply_reset(input logic [9:0] dac_start);
    rst_n = 1'b0;
    dac_preset = dac_start;
    #1;
    check("reset: dac follows preset", dac == dac_start);
    check("reset: band follows preset", band == band_preset);
    check("reset: ratio follows preset", ratio == ratio_set);
    check("reset: powered", enb == 1'b0);
    repeat (3) @(posedge ref_clk);
    #1;
    check("reset: dac held at preset over ref edges", dac == dac_start);
    check("reset: still powered", enb == 1'b0);

    // Release after a mid-window edge so that tracking starts on a window boundary
    next_edge(1'b1);
    rst_n = 1'b1;
    next_edge(1'b1);
    check("release: powered up", enb == 1'b0);
    check("release: dac starts at preset", dac == dac_start);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("pll_ctrl accumulator bench");

    // Reset values before any ref edge
    #1;
    check("time 0: outputs known", outputs_known());
    check("time 0: dac = preset", dac == 10'd512);
    check("time 0: band = preset", band == 5'd16);
    check("time 0: ratio = preset", ratio == 5'd20);
    check("time 0: trim = 16", trim == 5'd16);
    check("time 0: cal = 0", cal == 1'b0);
    check("time 0: freerun = 0", freerun == 1'b0);
    check("time 0: enb = 0", enb == 1'b0);

    // Early windows step down, late windows step up
    $display("early and late windows from 512");
    apply_reset(10'd512);
    run_windows(5, 1'b1, 1'b0, "early");
    check("early: five steps down", dac == 10'd507);
    run_windows(8, 1'b0, 1'b0, "late");
    check("late: eight steps up", dac == 10'd515);

    // Overrun counts as late whatever the detector holds
    $display("overrun windows");
    run_windows(3, 1'b1, 1'b1, "overrun");
    check("overrun: three steps up", dac == 10'd518);
    check("overrun: band held", band == 5'd16);
    check("overrun: ratio held", ratio == 5'd20);
    check("overrun: trim held", trim == 5'd16);
    check("overrun: cal and freerun low", !cal && !freerun);

    // Saturation at both rails
    $display("saturation at 0 and 1023");
    apply_reset(10'd2);
    run_windows(5, 1'b1, 1'b0, "low rail");
    check("low rail: held at 0", dac == 10'd0);
    apply_reset(10'd1020);
    run_windows(6, 1'b0, 1'b0, "high rail");
    check("high rail: held at 1023", dac == 10'd1023);

    // Presets other than the defaults reach the outputs
    $display("other presets");
    band_preset = 5'd5;
    ratio_set = 5'd13;
    apply_reset(10'd100);
    check("presets: band 5", band == 5'd5);
    check("presets: ratio 13", ratio == 5'd13);
    ratio_set = 5'd17;
    band_preset = 5'd9;
    run_windows(2, 1'b0, 1'b0, "held presets");
    check("tracking: ratio held after preset change", ratio == 5'd13);
    check("tracking: band held after preset change", band == 5'd5);

    // Reset asserted mid-window reloads at once
    $display("reset during tracking");
    rst_n = 1'b0;
    #0.5;
    check("async reset: enb low", enb == 1'b0);
    check("async reset: dac back to preset", dac == 10'd100);
    check("async reset: ratio follows new preset", ratio == 5'd17);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0) $fatal(1, "pll_ctrl accumulator bench failed");
    $finish;
  end

  // Guard against a hung bench
  initial begin
    #20000;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "pll_ctrl accumulator bench timed out");
  end

endmodule
