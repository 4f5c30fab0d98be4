// Start-up sequencer, band search and trim
`timescale 1ns / 1ps

module pll_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        early,
    input  logic        count_rise,

    // Settings
    input  logic        enable,
    input  logic        power_down,
    input  logic [1:0]  mode,
    input  logic [7:0]  settle,
    input  logic [4:0]  ratio_set,
    input  logic [9:0]  dac_set,
    input  logic [4:0]  band_set,
    input  logic [4:0]  trim_set,
    input  logic [4:0]  trim_offset,
    input  logic        control_written,
    input  logic        ratio_written,

    // Accumulator
    input  logic [9:0]  dac,
    input  logic        handover,
    input  logic        rail,
    input  logic        lock,
    input  logic        loss,
    input  logic        hop_faster,
    input  logic        hop_slower,
    output logic        load,
    output logic [9:0]  load_code,
    output logic        start,
    output logic [1:0]  start_gear,
    output logic        run,
    output logic        tracking,

    // Outputs
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic        cal,
    output logic        freerun,
    output logic [4:0]  ratio,
    output logic        enb,
    output logic        rst,

    // Status
    output logic [2:0]  state,
    output logic [1:0]  cause,
    output logic        trim_done,
    output logic        exits,
    output logic [4:0]  base_band,
    output logic [2:0]  measured,
    output logic [4:0]  measured_ratio,
    output logic [15:0] counts_below,
    output logic [15:0] counts_base,
    output logic [15:0] counts_above,
    output logic [9:0]  last_count
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] START = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;
  localparam logic [2:0] HOLD = 3'd7;

  localparam logic [1:0] MODE_HOLD = 2'd1;
  localparam logic [1:0] MODE_TRACK = 2'd2;

  localparam logic [1:0] NO_CAUSE = 2'd0;
  localparam logic [1:0] NO_BAND = 2'd1;
  localparam logic [1:0] NO_TRIM = 2'd2;
  localparam logic [1:0] NO_LOCK = 2'd3;

  localparam logic [1:0] FAST = 2'd0;
  localparam logic [1:0] MEDIUM = 2'd1;
  localparam logic [1:0] SLOW = 2'd2;

  localparam logic [9:0] MID_CODE = 10'd512;
  localparam logic [9:0] LOW_CODE = 10'd102;
  localparam logic [9:0] HIGH_CODE = 10'd921;
  localparam logic [9:0] TARGET = 10'd128;
  localparam logic [10:0] SETTLE_PERIODS = 11'd63;
  localparam logic [10:0] GATE_PERIODS = 11'd1023;
  localparam logic [6:0] TRIM_DECISIONS = 7'd64;

  // Band search steps: five halvings at mid code, the two bracketing bands
  // at the span ends, the outer neighbour of the chosen band, then the preset
  localparam logic [3:0] LOWER_LOW = 4'd5;
  localparam logic [3:0] LOWER_HIGH = 4'd6;
  localparam logic [3:0] UPPER_LOW = 4'd7;
  localparam logic [3:0] UPPER_HIGH = 4'd8;
  localparam logic [3:0] OUTER_LOW = 4'd9;
  localparam logic [3:0] OUTER_HIGH = 4'd10;
  localparam logic [3:0] PRESET = 4'd11;
  localparam logic [3:0] LEAVE = 4'd12;

  logic [12:0] timer;
  logic        gating;
  logic [9:0]  edges;
  logic [9:0]  edges_next;
  logic        measure_done;

  logic [3:0]  band_step;
  logic [4:0]  halving;
  logic [4:0]  lower;
  logic [9:0]  lower_low;
  logic [9:0]  lower_high;
  logic [9:0]  upper_low;
  logic [9:0]  upper_high;
  logic [9:0]  low_count [3];
  logic [9:0]  high_count [3];
  logic [4:0]  outer;
  logic [1:0]  outer_slot;

  logic        lower_holds;
  logic        upper_holds;
  logic [9:0]  lower_margin;
  logic [9:0]  upper_margin;
  logic [1:0]  lower_room;
  logic [1:0]  upper_room;
  logic        keep_upper;

  logic        interpolating;
  logic [3:0]  interp_bit;
  logic [9:0]  preset;
  logic [1:0]  preset_slot;
  logic [9:0]  trial;
  logic signed [31:0] linear;
  logic signed [31:0] current;
  logic signed [31:0] wanted;

  logic [2:0]  trim_bit;
  logic [4:0]  trim_search;
  logic [6:0]  decisions;
  logic [6:0]  earlies;
  logic        discard;
  logic        research;
  logic        ratio_pending;
  logic [4:0]  hop_band;
  logic        hopping;

  logic        trim_keep;
  logic [4:0]  balanced;
  logic [5:0]  trimmed;
  logic [2:0]  slot_of_band;
  logic        band_measured;
  logic        in_range;
  logic [4:0]  hop_target;
  logic [2:0]  hop_slot;
  logic        hop_known;

  // Counts at codes 102 and 921, taken at ratio measured, that bracket the target of ratio at
  function automatic logic brackets(input logic [9:0] low, input logic [9:0] high, input logic [4:0] measured,
                                    input logic [4:0] at);
    brackets = {5'd0, low} * {10'd0, measured} <= {7'd0, TARGET} * {10'd0, at} &&
               {5'd0, high} * {10'd0, measured} >= {7'd0, TARGET} * {10'd0, at};
  endfunction

  // Neighbouring ratios, within 10 to 20, that the counts also bracket
  function automatic logic [1:0] room(input logic [9:0] low, input logic [9:0] high, input logic [4:0] measured);
    room = {1'b0, measured > 5'd10 && brackets(low, high, measured, measured - 5'd1)} +
           {1'b0, measured < 5'd20 && brackets(low, high, measured, measured + 5'd1)};
  endfunction

  // Count edges of the synchronised count
  assign edges_next = (count_rise && edges != 10'h3ff) ? edges + 10'd1 : edges;
  assign measure_done = gating && timer[10:0] == GATE_PERIODS;

  // Bracketing bands. The one that also holds more of the ratios next to the target keeps a ratio
  // step of one in place, and between equals the wider margin around the target wins
  assign lower_holds = lower_low <= TARGET && lower_high >= TARGET;
  assign upper_holds = upper_low <= TARGET && upper_high >= TARGET;
  assign lower_margin = (lower_high - TARGET < TARGET - lower_low) ? lower_high - TARGET : TARGET - lower_low;
  assign upper_margin = (upper_high - TARGET < TARGET - upper_low) ? upper_high - TARGET : TARGET - upper_low;
  assign lower_room = room(lower_low, lower_high, measured_ratio);
  assign upper_room = room(upper_low, upper_high, measured_ratio);
  assign keep_upper = upper_holds && (!lower_holds || upper_room > lower_room ||
                                      (upper_room == lower_room && upper_margin > lower_margin));

  // Preset code by linear interpolation between the measured span ends.
  // Each side is the count scaled by 819 and by the measured ratio, so
  // measured_ratio*count(code)*819 is set against wanted.
  assign trial = preset | (10'd1 << interp_bit);
  assign linear = $signed({27'd0, measured_ratio}) *
                  ($signed({22'd0, low_count[preset_slot]}) * ($signed(32'd921) - $signed({22'd0, trial})) +
                   $signed({22'd0, high_count[preset_slot]}) * ($signed({22'd0, trial}) - $signed(32'd102)));

  // The band in use at the code in use, for a hop's preset
  assign current = $signed({27'd0, measured_ratio}) *
                   ($signed({22'd0, low_count[slot_of_band[1:0]]}) * ($signed(32'd921) - $signed({22'd0, dac})) +
                    $signed({22'd0, high_count[slot_of_band[1:0]]}) * ($signed({22'd0, dac}) - $signed(32'd102)));

  // Target against the measured span of the band in use
  assign slot_of_band = {1'b0, band} + 3'd1 - {1'b0, base_band};
  assign band_measured = ({1'b0, band} + 6'd1 >= {1'b0, base_band}) && ({1'b0, band} <= {1'b0, base_band} + 6'd1) &&
                         measured[slot_of_band[1:0]];
  assign in_range = {5'd0, low_count[slot_of_band[1:0]]} * {10'd0, measured_ratio} <= {8'd0, TARGET} * {10'd0, ratio_set} &&
                    {5'd0, high_count[slot_of_band[1:0]]} * {10'd0, measured_ratio} >= {8'd0, TARGET} * {10'd0, ratio_set};

  // Hop one band toward the target, only into a band that was measured
  assign hop_target = hop_faster ? band - 5'd1 : band + 5'd1;
  assign hop_slot = {1'b0, hop_target} + 3'd1 - {1'b0, base_band};
  assign hop_known = !(hop_faster && band == 5'd0) && !(hop_slower && band == 5'd31) &&
                     ({1'b0, hop_target} + 6'd1 >= {1'b0, base_band}) &&
                     ({1'b0, hop_target} <= {1'b0, base_band} + 6'd1) &&
                     measured[hop_slot[1:0]];

  // A larger trim code delays the detector's clock and moves its threshold
  // later, so a bit is kept while half or more of its decisions still read
  // late. The search's result is the last code that reads late, which
  // leaves the ring waiting at the gate rather than carrying lateness on.
  assign trim_keep = earlies + {6'd0, early} <= TRIM_DECISIONS / 2;
  assign balanced = trim_keep ? trim : trim_search;
  assign trimmed = {1'b0, balanced} + {trim_offset[4], trim_offset};

  // Code loads land on the mid-window edge once windows run
  always_comb begin
    load = 1'b0;
    load_code = dac_set;
    case (state)
      RESET, START: load = 1'b1;
      HOLD: load = tick;
      BAND: begin
        if (band_step < PRESET) begin
          load = 1'b1;
          case (band_step)
            LOWER_LOW, UPPER_LOW, OUTER_LOW: load_code = LOW_CODE;
            LOWER_HIGH, UPPER_HIGH, OUTER_HIGH: load_code = HIGH_CODE;
            default: load_code = MID_CODE;
          endcase
        end else begin
          load = band_step == LEAVE && !interpolating && tick && !ratio_pending;
          load_code = preset;
        end
      end
      ACQUIRE, TRACK: begin
        load = hopping && !interpolating && tick;
        load_code = preset;
      end
      default: ;
    endcase
  end

  assign rst = (state == RESET) || (state == START);
  assign enb = (state == RESET) && power_down;
  assign tracking = (state == TRACK);
  assign run = (state == ACQUIRE || state == TRACK) && !hopping;

  assign counts_below = {(high_count[0] > 10'd255) ? 8'hff : high_count[0][7:0],
                         (low_count[0] > 10'd255) ? 8'hff : low_count[0][7:0]};
  assign counts_base = {(high_count[1] > 10'd255) ? 8'hff : high_count[1][7:0],
                        (low_count[1] > 10'd255) ? 8'hff : low_count[1][7:0]};
  assign counts_above = {(high_count[2] > 10'd255) ? 8'hff : high_count[2][7:0],
                         (low_count[2] > 10'd255) ? 8'hff : low_count[2][7:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      cause <= NO_CAUSE;
      trim_done <= 1'b0;
      exits <= 1'b0;
      band <= 5'd16;
      trim <= 5'd16;
      ratio <= 5'd20;
      cal <= 1'b0;
      freerun <= 1'b0;
      start <= 1'b0;
      start_gear <= FAST;
      timer <= 13'd0;
      gating <= 1'b0;
      edges <= 10'd0;
      last_count <= 10'd0;
      band_step <= 4'd0;
      halving <= 5'd0;
      lower <= 5'd0;
      lower_low <= 10'd0;
      lower_high <= 10'd0;
      upper_low <= 10'd0;
      upper_high <= 10'd0;
      for (int k = 0; k < 3; k++) begin
        low_count[k] <= 10'd0;
        high_count[k] <= 10'd0;
      end
      measured <= 3'd0;
      base_band <= 5'd0;
      measured_ratio <= 5'd20;
      outer <= 5'd0;
      outer_slot <= 2'd0;
      interpolating <= 1'b0;
      interp_bit <= 4'd0;
      preset <= 10'd0;
      preset_slot <= 2'd1;
      wanted <= 32'sd0;
      trim_bit <= 3'd0;
      trim_search <= 5'd0;
      decisions <= 7'd0;
      earlies <= 7'd0;
      discard <= 1'b0;
      research <= 1'b0;
      ratio_pending <= 1'b0;
      hop_band <= 5'd0;
      hopping <= 1'b0;
    end else begin
      start <= 1'b0;
      if (ratio_written) ratio_pending <= 1'b1;

      // Preset interpolation, one code bit a period
      if (interpolating) begin
        if (linear <= wanted) preset <= trial;
        if (interp_bit == 4'd0) interpolating <= 1'b0;
        else interp_bit <= interp_bit - 4'd1;
      end

      if (control_written) begin
        // A control write restarts the sequence
        state <= enable ? START : RESET;
        timer <= 13'd0;
        cause <= NO_CAUSE;
        exits <= 1'b0;
        trim_done <= 1'b0;
        measured <= 3'd0;
        ratio_pending <= 1'b0;
        hopping <= 1'b0;
        cal <= 1'b0;
        freerun <= 1'b0;
      end else begin
        case (state)
          RESET, START: begin
            band <= band_set;
            trim <= trim_set;
            ratio <= ratio_set;
            ratio_pending <= 1'b0;
            if (state == RESET) begin
              if (enable) begin
                state <= START;
                timer <= 13'd0;
              end
            end else begin
              timer <= timer + 13'd1;
              if (timer >= {1'b0, settle, 4'd0}) begin
                if (mode == MODE_HOLD) begin
                  state <= HOLD;
                end else if (mode == MODE_TRACK) begin
                  state <= TRACK;
                  start <= 1'b1;
                  start_gear <= SLOW;
                end else begin
                  state <= BAND;
                  band_step <= 4'd0;
                  halving <= 5'd0;
                  timer <= 13'd0;
                  gating <= 1'b0;
                  measured <= 3'd0;
                end
              end
            end
          end

          HOLD: begin
            if (tick) begin
              band <= band_set;
              trim <= trim_set;
              ratio <= ratio_set;
            end
          end

          BAND: begin
            freerun <= 1'b1;
            cal <= 1'b0;
            ratio <= ratio_set;
            measured_ratio <= ratio_set;

            // A new ratio starts the search again
            if (ratio_pending) begin
              ratio_pending <= 1'b0;
              band_step <= 4'd0;
              halving <= 5'd0;
              timer <= 13'd0;
              gating <= 1'b0;
              measured <= 3'd0;
            end else if (band_step < PRESET) begin
              // Set the band and code of this step, let the ring settle, then count
              case (band_step)
                4'd0, 4'd1, 4'd2, 4'd3, 4'd4: band <= halving | (5'd16 >> band_step);
                LOWER_LOW, LOWER_HIGH: band <= lower;
                UPPER_LOW, UPPER_HIGH: band <= lower + 5'd1;
                default: band <= outer;
              endcase
              timer <= timer + 13'd1;
              if (!gating && timer[10:0] == SETTLE_PERIODS) begin
                gating <= 1'b1;
                timer <= 13'd0;
                edges <= 10'd0;
              end else if (gating) begin
                edges <= edges_next;
              end

              if (measure_done) begin
                last_count <= edges_next;
                gating <= 1'b0;
                timer <= 13'd0;
                band_step <= band_step + 4'd1;
                case (band_step)
                  4'd0, 4'd1, 4'd2, 4'd3, 4'd4: begin
                    // Keep the capacitor while the ring is still at or above the target
                    if (edges_next >= TARGET) halving <= halving | (5'd16 >> band_step);
                    if (band_step == 4'd4) begin
                      if (edges_next >= TARGET) lower <= ((halving | 5'd1) == 5'd31) ? 5'd30 : (halving | 5'd1);
                      else lower <= (halving == 5'd31) ? 5'd30 : halving;
                    end
                  end
                  LOWER_LOW: lower_low <= edges_next;
                  LOWER_HIGH: lower_high <= edges_next;
                  UPPER_LOW: upper_low <= edges_next;
                  UPPER_HIGH: begin
                    upper_high <= edges_next;
                  end
                  OUTER_LOW: low_count[outer_slot] <= edges_next;
                  default: high_count[outer_slot] <= edges_next;
                endcase
              end

              // Keep the bracketing band that holds the target, then find its outer neighbour
              if (band_step == UPPER_HIGH + 4'd1 && !measure_done && !gating && timer == 13'd0) begin
                if (!lower_holds && !upper_holds) begin
                  state <= FAIL;
                  cause <= NO_BAND;
                  freerun <= 1'b0;
                end else begin
                  base_band <= keep_upper ? lower + 5'd1 : lower;
                  low_count[keep_upper ? 0 : 1] <= lower_low;
                  high_count[keep_upper ? 0 : 1] <= lower_high;
                  low_count[keep_upper ? 1 : 2] <= upper_low;
                  high_count[keep_upper ? 1 : 2] <= upper_high;
                  measured <= keep_upper ? 3'b011 : 3'b110;
                  outer <= keep_upper ? lower + 5'd2 : lower - 5'd1;
                  outer_slot <= keep_upper ? 2'd2 : 2'd0;
                  if (keep_upper ? (lower == 5'd30) : (lower == 5'd0)) band_step <= PRESET;
                  timer <= 13'd1;
                end
              end
              if (band_step == OUTER_HIGH && measure_done) measured[outer_slot] <= 1'b1;
            end else if (band_step == PRESET) begin
              // Aim 1/64 faster than the target (128 counts at the ratio, times 819),
              // because a late ring carries its error into the next window while an
              // early one only waits
              band <= base_band;
              wanted <= $signed(32'd106470) * $signed({27'd0, ratio_set});
              preset <= 10'd0;
              preset_slot <= 2'd1;
              interp_bit <= 4'd9;
              interpolating <= 1'b1;
              band_step <= LEAVE;
            end else if (!interpolating && tick && !ratio_pending) begin
              // Leave on a mid-window edge with the preset in place
              freerun <= 1'b0;
              if (!trim_done) begin
                state <= TRIM;
                cal <= 1'b1;
                trim_search <= 5'd0;
                trim_bit <= 3'd4;
                trim <= 5'd16;
                decisions <= 7'd0;
                earlies <= 7'd0;
                discard <= 1'b1;
                research <= 1'b0;
              end else begin
                state <= ACQUIRE;
                start <= 1'b1;
                start_gear <= FAST;
              end
            end
          end

          TRIM: begin
            if (ratio_pending) begin
              ratio_pending <= 1'b0;
              research <= 1'b1;
            end
            if (tick) begin
              // Discard the first decision after a trim change
              if (discard) begin
                discard <= 1'b0;
              end else if (decisions + 7'd1 == TRIM_DECISIONS) begin
                decisions <= 7'd0;
                earlies <= 7'd0;
                discard <= 1'b1;
                trim_search <= balanced;
                if (trim_bit == 3'd0) begin
                  cal <= 1'b0;
                  if (balanced == 5'd31 || balanced == 5'd0) begin
                    trim <= balanced;
                    state <= FAIL;
                    cause <= NO_TRIM;
                  end else begin
                    trim <= trimmed[5] ? (trim_offset[4] ? 5'd0 : 5'd31) : trimmed[4:0];
                    trim_done <= 1'b1;
                    state <= research ? BAND : ACQUIRE;
                    start <= !research;
                    start_gear <= FAST;
                    band_step <= 4'd0;
                    halving <= 5'd0;
                    timer <= 13'd0;
                    gating <= 1'b0;
                    if (research) measured <= 3'd0;
                  end
                end else begin
                  trim_bit <= trim_bit - 3'd1;
                  trim <= balanced | (5'd1 << (trim_bit - 3'd1));
                end
              end else begin
                decisions <= decisions + 7'd1;
                earlies <= earlies + {6'd0, early};
              end
            end
          end

          ACQUIRE, TRACK: begin
            if (lock) exits <= 1'b0;
            if (hopping) begin
              // Change band and code together once the preset is ready
              if (!interpolating && tick) begin
                hopping <= 1'b0;
                band <= hop_band;
                state <= ACQUIRE;
                start <= 1'b1;
                start_gear <= MEDIUM;
              end
            end else if (tick && ratio_pending) begin
              // A new ratio within the measured span of this band reacquires in place
              ratio_pending <= 1'b0;
              ratio <= ratio_set;
              if (band_measured && !in_range) begin
                state <= BAND;
                band_step <= 4'd0;
                halving <= 5'd0;
                timer <= 13'd0;
                gating <= 1'b0;
                measured <= 3'd0;
              end else begin
                state <= ACQUIRE;
                start <= 1'b1;
                start_gear <= FAST;
              end
            end else if (state == ACQUIRE && handover) begin
              state <= TRACK;
            end else if (state == ACQUIRE && rail) begin
              // A rail in acquisition searches the bands again, once
              if (exits) begin
                state <= FAIL;
                cause <= NO_LOCK;
              end else begin
                exits <= 1'b1;
                state <= BAND;
                band_step <= 4'd0;
                halving <= 5'd0;
                timer <= 13'd0;
                gating <= 1'b0;
                measured <= 3'd0;
              end
            end else if (state == TRACK && loss) begin
              state <= ACQUIRE;
              start <= 1'b1;
              start_gear <= FAST;
            end else if (state == TRACK && (hop_faster || hop_slower)) begin
              if (exits) begin
                state <= FAIL;
                cause <= NO_LOCK;
              end else if (hop_known) begin
                exits <= 1'b1;
                hopping <= 1'b1;
                hop_band <= hop_target;
                // Aim 1/64 faster than the ring runs now, which holds the target
                // whatever the bank has drifted since it was measured
                wanted <= current + (current >>> 6);
                preset <= 10'd0;
                preset_slot <= hop_slot[1:0];
                interp_bit <= 4'd9;
                interpolating <= 1'b1;
              end else begin
                exits <= 1'b1;
                state <= BAND;
                band_step <= 4'd0;
                halving <= 5'd0;
                timer <= 13'd0;
                gating <= 1'b0;
                measured <= 3'd0;
              end
            end
          end

          FAIL: begin
            freerun <= 1'b0;
            cal <= 1'b0;
            if (ratio_pending && tick) begin
              ratio_pending <= 1'b0;
              ratio <= ratio_set;
              cause <= NO_CAUSE;
              exits <= 1'b0;
              state <= BAND;
              band_step <= 4'd0;
              halving <= 5'd0;
              timer <= 13'd0;
              gating <= 1'b0;
              measured <= 3'd0;
            end
          end

          default: state <= RESET;
        endcase
      end
    end
  end

endmodule
