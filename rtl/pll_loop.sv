// Accumulator, gears and lock monitor
`timescale 1ns / 1ps

module pll_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic       start,
    input  logic [1:0] start_gear,
    input  logic       run,
    input  logic       tracking,
    input  logic       early,
    input  logic       overrun,
    input  logic [4:0] gain_fast,
    input  logic [4:0] gain_medium,
    input  logic [4:0] gain_slow,
    input  logic [3:0] min_changes,
    input  logic [3:0] max_run,
    input  logic [7:0] loss_run,
    output logic [9:0] dac,
    output logic       handover,
    output logic       rail,
    output logic       lock,
    output logic       loss,
    output logic       hop_faster,
    output logic       hop_slower
);

  localparam logic [1:0] FAST = 2'd0;
  localparam logic [1:0] MEDIUM = 2'd1;
  localparam logic [1:0] SLOW = 2'd2;
  localparam logic [9:0] DAC_MAX = 10'd1023;
  localparam logic [9:0] SPAN_LOW = 10'd102;
  localparam logic [9:0] SPAN_HIGH = 10'd921;
  localparam logic [5:0] SPAN = 6'd32;
  localparam logic [5:0] OVERRUN_LIMIT = 6'd4;
  localparam logic [5:0] HOP_WINDOWS = 6'd32;
  localparam logic [3:0] GEAR_RUN = 4'd8;
  localparam logic [4:0] GEAR_TOP = 5'd16;
  localparam logic [3:0] RUN_MAX = 4'd15;

  logic [1:0] gear;
  logic [1:0] changes;
  logic       last_late;
  logic       have_last;
  logic       last_overrun;
  logic [3:0] gear_run;
  logic [5:0] last_step;
  logic [5:0] step_before;

  logic [1:0] gear_now;
  logic [1:0] changes_now;
  logic       have_now;
  logic       fresh;
  logic       fresh_now;
  logic       step_now;
  logic       late;
  logic       change;
  logic [1:0] changes_next;
  logic [1:0] gear_next;
  logic [5:0] step;
  logic [3:0] gear_run_next;
  logic [2:0] doublings;
  logic [8:0] doubled;
  logic [4:0] gear_top;
  logic [4:0] geared;
  logic [5:0] step_back;
  logic [9:0] dac_next;
  logic       clipped;

  logic [5:0]  windows;
  logic [31:0] change_history;
  logic [31:0] overrun_history;
  logic [5:0]  calm;
  logic [7:0]  run_length;
  logic [7:0]  loss_length;
  logic [5:0]  above;
  logic [5:0]  below;

  logic [31:0] change_history_next;
  logic [31:0] overrun_history_next;
  logic [5:0]  recent_changes;
  logic [5:0]  recent_overruns;
  logic [5:0]  calm_next;
  logic [7:0]  run_next;
  logic [7:0]  loss_next;
  logic        blanked;

  // An overrun window left the detector unclocked, and the reloaded counter ends the next
  // window early whatever the ring's speed, so both count as late
  assign late = overrun || last_overrun || !early;

  // A start takes its gear at once, so a step on the same edge uses it.
  // The first decision after a start is dropped, because its window ran
  // before the new codes or ratio were in place for the whole window.
  always_comb begin
    gear_now = gear;
    changes_now = changes;
    have_now = have_last;
    fresh_now = fresh;
    if (start) begin
      gear_now = start_gear;
      have_now = 1'b0;
      fresh_now = 1'b1;
      case (start_gear)
        FAST: changes_now = 2'd0;
        MEDIUM: changes_now = 2'd2;
        default: changes_now = 2'd3;
      endcase
    end
  end

  assign change = have_now && (late != last_late);
  assign step_now = run && tick && !load && !fresh_now;

  // Run of equal decisions, this one included
  assign gear_run_next = (change || !have_now) ? 4'd1 : ((gear_run == RUN_MAX) ? gear_run : gear_run + 4'd1);

  // Double the track step on each early decision past the eighth of a run
  always_comb begin
    doublings = 3'd0;
    if (gear_run_next > GEAR_RUN) doublings = (gear_run_next - GEAR_RUN > 4'd4) ? 3'd4 : 3'(gear_run_next - GEAR_RUN);
    doubled = {4'd0, gain_slow} << doublings;
    gear_top = (gain_slow > GEAR_TOP) ? gain_slow : GEAR_TOP;
    geared = (doubled > {4'd0, gear_top}) ? gear_top : 5'(doubled);
    step_back = last_step + step_before;
  end

  // Shift gear at the first and third sign change
  always_comb begin
    changes_next = changes_now;
    if (change && changes_now != 2'd3) changes_next = changes_now + 2'd1;
    gear_next = gear_now;
    if (change && changes_next == 2'd1) gear_next = MEDIUM;
    if (change && changes_next == 2'd3) gear_next = SLOW;
    case (gear_next)
      FAST: step = {1'b0, gain_fast};
      MEDIUM: step = {1'b0, gain_medium};
      default: step = {1'b0, gain_slow};
    endcase

    // In TRACK a late run never gears up, because a late window's lateness carries into the next.
    // The first late decision after a geared step goes back by the last two steps, since a decision
    // reads its code a window and a half late and the loop has passed the lock by up to two steps.
    if (tracking && !late && gear_run_next > GEAR_RUN) step = {1'b0, geared};
    if (tracking && late && change && last_step > {1'b0, gain_slow}) step = step_back;
  end

  // Saturating step
  always_comb begin
    clipped = 1'b0;
    if (late) begin
      if (dac > DAC_MAX - 10'(step)) begin
        dac_next = DAC_MAX;
        clipped = 1'b1;
      end else begin
        dac_next = dac + 10'(step);
      end
    end else begin
      if (dac < 10'(step)) begin
        dac_next = 10'd0;
        clipped = 1'b1;
      end else begin
        dac_next = dac - 10'(step);
      end
    end
  end

  // Step on the mid-window edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= 10'd512;
      gear <= FAST;
      changes <= 2'd0;
      last_late <= 1'b0;
      have_last <= 1'b0;
      last_overrun <= 1'b0;
      gear_run <= 4'd0;
      last_step <= 6'd0;
      step_before <= 6'd0;
      fresh <= 1'b0;
      handover <= 1'b0;
      rail <= 1'b0;
    end else begin
      handover <= 1'b0;
      rail <= 1'b0;
      if (tick) last_overrun <= overrun;
      gear <= gear_now;
      changes <= changes_now;
      have_last <= have_now;
      fresh <= fresh_now && !(run && tick && !load);
      if (load) begin
        dac <= load_code;
      end else if (step_now) begin
        dac <= dac_next;
        gear <= gear_next;
        changes <= changes_next;
        last_late <= late;
        have_last <= 1'b1;
        gear_run <= gear_run_next;
        last_step <= step;
        step_before <= last_step;
        handover <= change && changes_next == 2'd3 && gear_now != SLOW;
        rail <= clipped;
      end
    end
  end

  // Counts over the last 32 windows, this one included
  assign change_history_next = {change_history[30:0], change};
  assign overrun_history_next = {overrun_history[30:0], overrun};
  always_comb begin
    recent_changes = 6'd0;
    recent_overruns = 6'd0;
    for (int k = 0; k < 32; k++) begin
      recent_changes = recent_changes + {5'd0, change_history_next[k]};
      recent_overruns = recent_overruns + {5'd0, overrun_history_next[k]};
    end
  end

  // Run lengths, and windows since a run longer than max_run
  assign blanked = windows >= SPAN;
  always_comb begin
    run_next = change ? 8'd1 : ((run_length == 8'hff) ? run_length : run_length + 8'd1);
    if (run_next > {4'd0, max_run}) calm_next = 6'd0;
    else calm_next = (calm == SPAN) ? calm : calm + 6'd1;
    if (!blanked) loss_next = 8'd0;
    else if (change) loss_next = 8'd1;
    else loss_next = (loss_length == 8'hff) ? loss_length : loss_length + 8'd1;
  end

  // Lock, loss of lock and band hop requests in TRACK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      windows <= 6'd0;
      change_history <= 32'd0;
      overrun_history <= 32'd0;
      calm <= 6'd0;
      run_length <= 8'd0;
      loss_length <= 8'd0;
      above <= 6'd0;
      below <= 6'd0;
      lock <= 1'b0;
      loss <= 1'b0;
      hop_faster <= 1'b0;
      hop_slower <= 1'b0;
    end else begin
      loss <= 1'b0;
      hop_faster <= 1'b0;
      hop_slower <= 1'b0;
      if (!tracking || start) begin
        windows <= 6'd0;
        change_history <= 32'd0;
        overrun_history <= 32'd0;
        calm <= 6'd0;
        run_length <= 8'd0;
        loss_length <= 8'd0;
        above <= 6'd0;
        below <= 6'd0;
        lock <= 1'b0;
      end else if (step_now) begin
        if (windows != SPAN) windows <= windows + 6'd1;
        change_history <= change_history_next;
        overrun_history <= overrun_history_next;
        calm <= calm_next;
        run_length <= run_next;
        loss_length <= loss_next;

        // Lock once 32 windows hold enough sign changes and no long run
        if (windows + 6'd1 >= SPAN && calm_next == SPAN && recent_changes >= {2'd0, min_changes}) lock <= 1'b1;

        // Leave lock on a long run after the first 32 windows, or on repeated overruns
        if ((blanked && loss_next >= loss_run) || recent_overruns >= OVERRUN_LIMIT) begin
          loss <= 1'b1;
          lock <= 1'b0;
        end

        // Ask for a band hop when the code stays near a rail
        above <= (dac_next > SPAN_HIGH) ? above + 6'd1 : 6'd0;
        below <= (dac_next < SPAN_LOW) ? below + 6'd1 : 6'd0;
        if (dac_next > SPAN_HIGH && above + 6'd1 == HOP_WINDOWS) begin
          hop_faster <= 1'b1;
          above <= 6'd0;
        end
        if (dac_next < SPAN_LOW && below + 6'd1 == HOP_WINDOWS) begin
          hop_slower <= 1'b1;
          below <= 6'd0;
        end
      end
    end
  end

endmodule
