// FINE count search, DCDL calibration, realignment and the two ESED bang-bang loops.
module reatick_loop #(
  parameter int BAND0      = 16,
  parameter int FINE0      = 512,
  parameter int DIST0      = 12,
  parameter int TRIM_FREQ0 = 64,
  parameter int TRIM_DIST0 = 64,
  parameter int NSEL0      = 11,   // N - 1
  parameter bit CALIBRATE  = 1,    // 0: codes preset, start at realignment
  parameter int DECIMATION = 4     // 2 to 8
) (
  input  logic       REF,
  input  logic       RST_N,
  input  logic       DEC,
  input  logic       MISS,
  input  logic       WIN,          // CLK_DIV
  output logic [4:0] BAND,
  output logic [9:0] FINE,
  output logic [4:0] DIST,
  output logic [6:0] TRIM,
  output logic       EN_DIST,
  output logic       GATE,
  output logic       ALIGN,
  output logic [3:0] NSEL,
  output logic       LOCK,
  output logic       CAL_FAIL,
  output logic [3:0] STATE
);

  localparam int BAND_MAX = 31;
  localparam int FINE_MAX = 1023;
  localparam int DIST_MAX = 23;
  localparam int TRIM_MAX = 127;
  localparam int CAL_DECISIONS = 7;    // steps 32, 16, 8, 4, 2, 1, 1
  localparam int LOCK_WINDOW = 16;
  localparam int TRIM_VOTES = 4;
  localparam int FINE_CLAMP = 32;      // worst preload error plus 8
  localparam int MISS_LIMIT = 8;       // of the last 16 windows
  localparam int SEARCH_SETTLE = 32;   // REF cycles, about four DAC time constants
  localparam int SEARCH_CYCLES = 256;
  localparam int FINAL_CYCLES = 1024;
  localparam int SEARCH_STEPS = 6;     // 256 down to 8
  localparam int COUNT_BITS = 12;

  // One count in 1024 cycles is about 9 fine steps of 110 ppm
  localparam int FINE_PER_COUNT = 9;

  typedef enum logic [2:0] {
    CAL_FREQ = 3'd0,
    CAL_DIST = 3'd1,
    REALIGN  = 3'd2,
    ACQUIRE  = 3'd3,
    TRACK    = 3'd4,
    SEARCH   = 3'd5
  } phase_t;

  typedef enum logic [2:0] {
    TAG_NONE     = 3'd0,
    TAG_FREQ     = 3'd1,
    TAG_DIST     = 3'd2,
    TAG_CAL_FREQ = 3'd3,
    TAG_CAL_DIST = 3'd4,
    TAG_PRB_FREQ = 3'd5,
    TAG_PRB_DIST = 3'd6
  } tag_t;

  // RESET SYNCHRONISERS

  logic [1:0] reset_sync;
  logic       rst_n;
  logic [1:0] win_reset_sync;
  logic       win_rst_n;

  always_ff @(negedge REF or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge WIN or negedge RST_N)
    if (!RST_N) win_reset_sync <= 2'b00;
    else        win_reset_sync <= {win_reset_sync[0], 1'b1};

  assign rst_n     = reset_sync[1];
  assign win_rst_n = win_reset_sync[1];

  // DIVIDER EDGE COUNTER, CLK_DIV DOMAIN

  // The count crosses into the REF domain as Gray code, so a sample taken
  // during an edge reads either the old or the new count.
  logic [COUNT_BITS-1:0] edge_count;
  logic [COUNT_BITS-1:0] edge_count_next;
  logic [COUNT_BITS-1:0] edge_gray;

  assign edge_count_next = edge_count + 1'b1;

  always_ff @(posedge WIN or negedge win_rst_n)
    if (!win_rst_n) begin
      edge_count <= '0;
      edge_gray  <= '0;
    end else begin
      edge_count <= edge_count_next;
      edge_gray  <= edge_count_next ^ (edge_count_next >> 1);
    end

  // DEC, MISS AND COUNT SYNCHRONISERS

  // Latency: the window injected at REF rising k runs in the mode set at
  // REF falling k-1 and decides within about 6 ns (E1D comes at most
  // 1.4 T_ring after injection, T_ring <= 3.4 ns). The first flop takes
  // that decision at REF falling k and the loops use it at REF falling
  // k+2, so tag_2 follows the mode through the same three edges. MISS of
  // window k is valid at REF falling k and takes the same two flops.
  logic [1:0]            dec_sync;
  logic [1:0]            miss_sync;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] edges_seen;

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) begin
      dec_sync  <= 2'b00;
      miss_sync <= 2'b00;
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      dec_sync  <= {dec_sync[0], DEC};
      miss_sync <= {miss_sync[0], MISS};
      gray_meta <= edge_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int bit_index = 0; bit_index < COUNT_BITS; bit_index++)
      edges_seen[bit_index] = ^(gray_sync >> bit_index);

  // STATE REGISTERS

  phase_t      phase;
  tag_t        tag_now;            // mode presented to the next window
  tag_t        tag_1;
  tag_t        tag_2;              // mode of the decision in dec_sync[1]
  logic [9:0]  fine_code;
  logic [2:0]  fine_fraction;      // eighths of a step, dithered in tracking
  logic [9:0]  fine_out;
  logic [4:0]  dist_code;
  logic [6:0]  trim_freq;
  logic [6:0]  trim_dist;
  logic        en_dist;
  logic        gate;
  logic        align;
  logic        calibrated;
  logic        searched;           // next acquisition follows a count search
  logic [2:0]  search_index;
  logic [10:0] search_timer;
  logic [COUNT_BITS-1:0] count_start;
  logic [2:0]  cal_count;
  logic [1:0]  cal_wait;
  logic        cal_rail;
  logic [3:0]  slot;
  logic [1:0]  frame;
  logic [1:0]  cal_turn;           // {probe, EN_DIST} of the next tracking calibration
  logic [9:0]  fine_anchor;        // FINE held at realignment
  logic [2:0]  fine_step;
  logic        fine_last;
  logic        fine_seen;
  logic        fine_track;
  logic [4:0]  fine_acc;           // two's complement, -8 to 8
  logic [3:0]  fine_blank;
  logic [7:0]  trim_votes;         // {dist up, dist down, freq up, freq down}
  logic        dist_last;
  logic        dist_seen;
  logic        dist_track;
  logic [4:0]  dist_acc;
  logic [1:0]  dist_blank;
  logic [15:0] miss_history;
  logic [4:0]  miss_count;
  logic [4:0]  since_up;
  logic [4:0]  since_down;
  logic [4:0]  clean;
  logic        lock;
  logic        cal_fail;

  // NEXT STATE

  phase_t      phase_n;
  tag_t        tag_now_n;
  logic [9:0]  fine_code_n;
  logic [2:0]  fine_fraction_n;
  logic [9:0]  fine_out_n;
  logic [4:0]  dist_code_n;
  logic [6:0]  trim_freq_n;
  logic [6:0]  trim_dist_n;
  logic        en_dist_n;
  logic        gate_n;
  logic        align_n;
  logic        calibrated_n;
  logic        searched_n;
  logic [2:0]  search_index_n;
  logic [10:0] search_timer_n;
  logic [COUNT_BITS-1:0] count_start_n;
  logic [2:0]  cal_count_n;
  logic [1:0]  cal_wait_n;
  logic        cal_rail_n;
  logic [3:0]  slot_n;
  logic [1:0]  frame_n;
  logic [1:0]  cal_turn_n;
  logic [9:0]  fine_anchor_n;
  logic [2:0]  fine_step_n;
  logic        fine_last_n;
  logic        fine_seen_n;
  logic        fine_track_n;
  logic [4:0]  fine_acc_n;
  logic [3:0]  fine_blank_n;
  logic [7:0]  trim_votes_n;
  logic        dist_last_n;
  logic        dist_seen_n;
  logic        dist_track_n;
  logic [4:0]  dist_acc_n;
  logic [1:0]  dist_blank_n;
  logic [15:0] miss_history_n;
  logic [4:0]  miss_count_n;
  logic [4:0]  since_up_n;
  logic [4:0]  since_down_n;
  logic [4:0]  clean_n;
  logic        lock_n;
  logic        cal_fail_n;

  logic        decision;
  logic        missed;
  logic        window_used;
  logic        window_missed;
  logic        enter_search;
  logic [9:0]  fine_target;
  logic [10:0] search_end;
  logic [9:0]  search_delta;
  logic [COUNT_BITS-1:0] counted;
  logic signed [COUNT_BITS:0] count_error;
  logic signed [15:0] fine_corrected;
  logic [6:0]  cal_step;
  logic [6:0]  trim_sel;
  logic [6:0]  trim_out;
  logic        both_track;
  logic        turn_dist;
  logic        turn_probe;
  logic        vote_probe;
  logic        vote_dist;
  logic        vote_move;
  logic [1:0]  vote_count;
  logic        cal_slot;

  assign decision   = dec_sync[1];
  assign missed     = miss_sync[1];
  assign turn_dist  = cal_turn[0];
  assign turn_probe = cal_turn[1];
  assign cal_step   = (cal_count < 3'd6) ? (7'd32 >> cal_count) : 7'd1;

  // Saturating steps
  function automatic logic [9:0] fine_move(input logic [9:0] code, input logic up,
                                           input logic [2:0] step);
    if (up) fine_move = (code > FINE_MAX - step) ? 10'(FINE_MAX) : code + 10'(step);
    else    fine_move = (code < step) ? 10'd0 : code - 10'(step);
  endfunction

  function automatic logic [4:0] dist_move(input logic [4:0] code, input logic up);
    if (up) dist_move = (code == 5'(DIST_MAX)) ? code : code + 5'd1;
    else    dist_move = (code == 5'd0) ? code : code - 5'd1;
  endfunction

  function automatic logic [6:0] trim_move(input logic [6:0] code, input logic up,
                                           input logic [6:0] step);
    if (up) trim_move = (code > TRIM_MAX - step) ? 7'(TRIM_MAX) : code + step;
    else    trim_move = (code < step) ? 7'd0 : code - step;
  endfunction

  always_comb begin
    phase_n        = phase;
    tag_now_n      = tag_now;
    fine_code_n    = fine_code;
    fine_fraction_n = fine_fraction;
    dist_code_n    = dist_code;
    trim_freq_n    = trim_freq;
    trim_dist_n    = trim_dist;
    en_dist_n      = en_dist;
    gate_n         = gate;
    align_n        = align;
    calibrated_n   = calibrated;
    searched_n     = searched;
    search_index_n = search_index;
    search_timer_n = search_timer;
    count_start_n  = count_start;
    cal_count_n    = cal_count;
    cal_wait_n     = cal_wait;
    cal_rail_n     = cal_rail;
    slot_n         = slot;
    frame_n        = frame;
    cal_turn_n     = cal_turn;
    fine_anchor_n  = fine_anchor;
    fine_step_n    = fine_step;
    fine_last_n    = fine_last;
    fine_seen_n    = fine_seen;
    fine_track_n   = fine_track;
    fine_acc_n     = fine_acc;
    fine_blank_n   = fine_blank;
    trim_votes_n   = trim_votes;
    dist_last_n    = dist_last;
    dist_seen_n    = dist_seen;
    dist_track_n   = dist_track;
    dist_acc_n     = dist_acc;
    dist_blank_n   = dist_blank;
    miss_history_n = miss_history;
    miss_count_n   = miss_count;
    since_up_n     = since_up;
    since_down_n   = since_down;
    clean_n        = clean;
    lock_n         = 1'b0;
    both_track     = fine_track && dist_track;
    window_used    = 1'b0;
    window_missed  = 1'b0;
    enter_search   = 1'b0;
    fine_target    = fine_code;
    search_end     = 11'd0;
    search_delta   = 10'd0;
    counted        = '0;
    count_error    = '0;
    fine_corrected = '0;
    cal_slot       = 1'b0;
    trim_sel       = trim_freq;
    trim_out       = trim_freq;
    vote_probe     = 1'b0;
    vote_dist      = 1'b0;
    vote_move      = 1'b0;
    vote_count     = 2'd0;

    case (phase)

      // FINE COUNT SEARCH, INJECTION GATED
      // Each step waits for the DAC to settle, then counts divider edges
      // over 256 REF cycles. The final count over 1024 cycles corrects FINE
      // by the remaining error.
      SEARCH: begin
        search_delta   = 10'd256 >> search_index;
        search_end     = (search_index == 3'(SEARCH_STEPS)) ? 11'(SEARCH_SETTLE - 1 + FINAL_CYCLES)
                                                            : 11'(SEARCH_SETTLE - 1 + SEARCH_CYCLES);
        counted        = edges_seen - count_start;
        search_timer_n = search_timer + 11'd1;
        if (search_index == 3'd0 && search_timer == 11'd0) fine_code_n = 10'd512;
        if (search_timer == 11'(SEARCH_SETTLE - 1)) count_start_n = edges_seen;

        if (search_timer == search_end) begin
          search_timer_n = 11'd0;
          if (search_index != 3'(SEARCH_STEPS)) begin
            search_index_n = search_index + 3'd1;
            if (counted > COUNT_BITS'(SEARCH_CYCLES)) fine_code_n = fine_code - search_delta;
            else                                      fine_code_n = fine_code + search_delta;
          end else begin
            count_error = $signed({1'b0, counted}) - $signed((COUNT_BITS+1)'(FINAL_CYCLES));
            if (count_error > 13'sd56)  count_error = 13'sd56;
            if (count_error < -13'sd56) count_error = -13'sd56;
            fine_corrected = $signed({6'd0, fine_code}) - count_error * FINE_PER_COUNT;
            if (fine_corrected < 16'sd0)              fine_code_n = 10'd0;
            else if (fine_corrected > 16'sd1023)      fine_code_n = 10'(FINE_MAX);
            else                                      fine_code_n = 10'(fine_corrected);
            searched_n     = 1'b1;
            search_index_n = 3'd0;
            cal_count_n    = 3'd0;
            cal_wait_n     = 2'd0;
            if (calibrated) begin
              phase_n = REALIGN;
              gate_n  = 1'b0;
              align_n = 1'b1;
            end else begin
              phase_n = CAL_FREQ;
            end
          end
        end
      end

      // DCDL CALIBRATION, INJECTION GATED
      // The ring runs free here, so a window has no fixed phase to REF. A
      // decision is taken only on the fourth falling edge after a trim
      // step, which is the first one sure to come from a window that
      // started after the step.
      CAL_FREQ, CAL_DIST: begin
        if (cal_wait != 2'd3) begin
          cal_wait_n = cal_wait + 2'd1;
        end else begin
          cal_wait_n = 2'd0;
          if (phase == CAL_FREQ) trim_freq_n = trim_move(trim_freq, !decision, cal_step);
          else                   trim_dist_n = trim_move(trim_dist, !decision, cal_step);

          if (cal_count != CAL_DECISIONS - 1) begin
            cal_count_n = cal_count + 3'd1;
          end else begin
            cal_count_n = 3'd0;
            trim_sel = (phase == CAL_FREQ) ? trim_freq_n : trim_dist_n;
            if (trim_sel == 7'd0 || trim_sel == 7'(TRIM_MAX)) cal_rail_n = 1'b1;
            if (phase == CAL_FREQ) begin
              phase_n   = CAL_DIST;
              en_dist_n = 1'b1;
            end else begin
              phase_n      = REALIGN;
              calibrated_n = 1'b1;
              en_dist_n    = 1'b0;
              gate_n       = 1'b0;
              align_n      = 1'b1;
            end
          end
        end
      end

      // REALIGNMENT, ALIGN HIGH FOR TWO REF CYCLES
      REALIGN: begin
        if (cal_wait != 2'd2) begin
          cal_wait_n = cal_wait + 2'd1;
          align_n    = 1'b1;
        end else begin
          cal_wait_n     = 2'd0;
          phase_n        = ACQUIRE;
          align_n        = 1'b0;
          tag_now_n      = TAG_FREQ;
          slot_n         = 4'd1;
          frame_n        = 2'd0;
          searched_n     = 1'b0;
          fine_anchor_n  = fine_code;
          fine_fraction_n = 3'd0;
          fine_step_n    = searched ? 3'd4 : 3'd2;
          fine_seen_n    = 1'b0;
          fine_track_n   = 1'b0;
          fine_acc_n     = 5'd0;
          fine_blank_n   = 4'd0;
          dist_seen_n    = 1'b0;
          dist_track_n   = 1'b0;
          dist_acc_n     = 5'd0;
          dist_blank_n   = 2'd0;
          miss_history_n = 16'd0;
          miss_count_n   = 5'd0;
          since_up_n     = 5'(LOCK_WINDOW);
          since_down_n   = 5'(LOCK_WINDOW);
          clean_n        = 5'd0;
        end
      end

      // ACQUISITION AND TRACKING
      default: begin

        // Frame of 16 windows, or one distortion window in four while acquiring
        cal_slot  = both_track && slot == 4'd15 && frame == 2'd3;
        gate_n    = cal_slot;
        if (both_track) en_dist_n = (slot >= 4'd12 && slot <= 4'd14) || (cal_slot && turn_dist);
        else            en_dist_n = (slot & 4'd3) == 4'd3;
        if (!cal_slot && en_dist_n) tag_now_n = TAG_DIST;
        else if (!cal_slot)         tag_now_n = TAG_FREQ;
        else case (cal_turn)
          2'b00:   tag_now_n = TAG_CAL_FREQ;
          2'b01:   tag_now_n = TAG_CAL_DIST;
          2'b10:   tag_now_n = TAG_PRB_FREQ;
          default: tag_now_n = TAG_PRB_DIST;
        endcase
        if (cal_slot) cal_turn_n = cal_turn + 2'd1;
        slot_n = slot + 4'd1;
        if (slot == 4'd15) frame_n = frame + 2'd1;

        // Missed windows
        // A window that did not inject measured only T_ring, so its
        // decision is dropped everywhere below.
        window_used    = tag_2 != TAG_NONE && !missed;
        window_missed  = tag_2 != TAG_NONE && missed;
        miss_history_n = (miss_history << 1) | 16'(window_missed);
        miss_count_n   = miss_count + 5'(window_missed) - 5'(miss_history >> 15);
        if (miss_count_n >= 5'(MISS_LIMIT)) enter_search = 1'b1;

        // Frequency loop
        if (fine_blank != 4'd0) fine_blank_n = fine_blank - 4'd1;
        if (window_missed) begin
          fine_track_n    = 1'b0;
          fine_fraction_n = 3'd0;
          fine_step_n     = 3'd2;
          fine_seen_n     = 1'b0;
          fine_acc_n      = 5'd0;
        end else if (window_used && tag_2 == TAG_FREQ && fine_blank == 4'd0) begin
          if (!fine_track) begin
            fine_seen_n = 1'b1;
            fine_last_n = decision;
            if (fine_seen && decision != fine_last) begin
              if (fine_step == 3'd1) fine_track_n = 1'b1;
              else                   fine_step_n  = fine_step >> 1;
            end
            fine_target  = fine_move(fine_code, decision, fine_step_n);
            fine_blank_n = 4'd2;
          end else begin
            fine_acc_n = decision ? fine_acc + 5'd1 : fine_acc - 5'd1;
            if (fine_acc_n == 5'(DECIMATION) || fine_acc_n == 5'(-DECIMATION)) begin
              fine_acc_n   = 5'd0;
              fine_blank_n = 4'd2;
              if (decision && fine_fraction != 3'd7)       fine_fraction_n = fine_fraction + 3'd1;
              else if (!decision && fine_fraction != 3'd0) fine_fraction_n = fine_fraction - 3'd1;
              else if (fine_target != fine_move(fine_code, decision, 3'd1)) begin
                fine_target     = fine_move(fine_code, decision, 3'd1);
                fine_fraction_n = decision ? 3'd0 : 3'd7;
              end
            end
          end
        end

        // Distortion loop
        if (dist_blank != 2'd0) dist_blank_n = dist_blank - 2'd1;
        if (window_used && tag_2 == TAG_DIST && dist_blank == 2'd0) begin
          if (!dist_track) begin
            dist_seen_n = 1'b1;
            dist_last_n = decision;
            if (dist_seen && decision != dist_last) dist_track_n = 1'b1;
            dist_code_n  = dist_move(dist_code, decision);
            dist_blank_n = 2'd2;
          end else begin
            dist_acc_n = decision ? dist_acc + 5'd1 : dist_acc - 5'd1;
            if (dist_acc_n == 5'(DECIMATION) || dist_acc_n == 5'(-DECIMATION)) begin
              dist_code_n  = dist_move(dist_code, decision);
              dist_acc_n   = 5'd0;
              dist_blank_n = 2'd2;
            end
          end
        end

        // Trim tracking
        // Calibrations test the trim and the trim plus one in turn, and the
        // trim moves only after four calls in a row to leave that pair. A
        // dithering trim would shift the frequency loop's target by about
        // half a fine step each time, and FINE would then walk two codes in
        // one direction, which takes longer than the lock window.
        if (window_used && (tag_2 == TAG_CAL_FREQ || tag_2 == TAG_PRB_FREQ
                            || tag_2 == TAG_CAL_DIST || tag_2 == TAG_PRB_DIST)) begin
          vote_probe = tag_2 == TAG_PRB_FREQ || tag_2 == TAG_PRB_DIST;
          vote_dist  = tag_2 == TAG_CAL_DIST || tag_2 == TAG_PRB_DIST;
          vote_move  = vote_probe ? !decision : decision;
          vote_count = trim_votes[{vote_dist, vote_probe, 1'b0} +: 2];
          if (!vote_move) begin
            trim_votes_n[{vote_dist, vote_probe, 1'b0} +: 2] = 2'd0;
          end else if (vote_count != TRIM_VOTES - 1) begin
            trim_votes_n[{vote_dist, vote_probe, 1'b0} +: 2] = vote_count + 2'd1;
          end else begin
            trim_votes_n[{vote_dist, 2'b00} +: 4] = 4'd0;
            if (vote_dist) trim_dist_n = trim_move(trim_dist, vote_probe, 7'd1);
            else           trim_freq_n = trim_move(trim_freq, vote_probe, 7'd1);
          end
        end

        // A frequency trim step moves the frequency loop's target by about
        // half a fine step, so FINE is moved by half a step with it. The
        // dither ripple alone would take longer than the lock window. The
        // next eight windows still see the ring before the DAC settles, so
        // their decisions are blanked.
        if (fine_track_n && trim_freq_n != trim_freq) fine_blank_n = 4'd8;
        if (fine_track_n && trim_freq_n > trim_freq) begin
          if (fine_fraction_n < 3'd4) fine_fraction_n = fine_fraction_n + 3'd4;
          else if (fine_target != 10'(FINE_MAX)) begin
            fine_fraction_n = fine_fraction_n - 3'd4;
            fine_target     = fine_target + 10'd1;
          end
        end else if (fine_track_n && trim_freq_n < trim_freq) begin
          if (fine_fraction_n >= 3'd4) fine_fraction_n = fine_fraction_n - 3'd4;
          else if (fine_target != 10'd0) begin
            fine_fraction_n = fine_fraction_n + 3'd4;
            fine_target     = fine_target - 10'd1;
          end
        end

        // Clamp
        if ({1'b0, fine_target} >= {1'b0, fine_anchor} + 11'(FINE_CLAMP)
            || {1'b0, fine_target} + 11'(FINE_CLAMP) <= {1'b0, fine_anchor})
          enter_search = 1'b1;
        else
          fine_code_n = fine_target;

        // Lock
        if (window_used) begin
          since_up_n   = (since_up   < 5'(LOCK_WINDOW)) ? since_up   + 5'd1 : since_up;
          since_down_n = (since_down < 5'(LOCK_WINDOW)) ? since_down + 5'd1 : since_down;
          clean_n      = (clean      < 5'(LOCK_WINDOW)) ? clean      + 5'd1 : clean;
          if (tag_2 == TAG_FREQ &&  decision) since_up_n   = 5'd0;
          if (tag_2 == TAG_FREQ && !decision) since_down_n = 5'd0;
        end
        if (window_missed) clean_n = 5'd0;
        // Acquisition overshoots at each reversal and takes both signs long
        // before FINE has settled, so LOCK counts signs from the start of
        // tracking only.
        if (fine_track_n && !fine_track) begin
          since_up_n   = 5'(LOCK_WINDOW);
          since_down_n = 5'(LOCK_WINDOW);
        end

        if (enter_search) begin
          phase_n        = SEARCH;
          tag_now_n      = TAG_NONE;
          gate_n         = 1'b1;
          en_dist_n      = 1'b0;
          fine_code_n    = 10'd512;
          fine_fraction_n = 3'd0;
          fine_track_n   = 1'b0;
          dist_track_n   = 1'b0;
          search_index_n = 3'd0;
          search_timer_n = 11'd0;
        end else if (fine_track_n && dist_track_n) begin
          phase_n = TRACK;
        end else begin
          phase_n = ACQUIRE;
        end
      end
    endcase

    cal_fail_n = trim_freq_n == 7'd0 || trim_freq_n == 7'(TRIM_MAX)
                 || trim_dist_n == 7'd0 || trim_dist_n == 7'(TRIM_MAX)
                 || dist_code_n == 5'd0 || dist_code_n == 5'(DIST_MAX)
                 || (fine_code_n == 10'd0 && BAND0 == 0)
                 || (fine_code_n == 10'(FINE_MAX) && BAND0 == BAND_MAX);

    // Tracking dither
    // In tracking FINE spends fine_fraction of every eight cycles one step
    // up, and one cycle in four more steps one up and then one down. The
    // DAC's decoupling filters the dither. Its ripple, about a fifth of a
    // step, makes the frequency decisions take both signs well within the
    // lock window even where the right code falls close to a whole step.
    fine_out_n = fine_code_n;
    if (fine_track_n) begin
      if (3'(slot_n) < fine_fraction_n && fine_out_n != 10'(FINE_MAX)) fine_out_n = fine_out_n + 10'd1;
      if (3'(slot_n) >> 1 == 3'd0 && fine_out_n != 10'(FINE_MAX))      fine_out_n = fine_out_n + 10'd1;
      if (3'(slot_n) >> 1 == 3'd2 && fine_out_n != 10'd0)              fine_out_n = fine_out_n - 10'd1;
    end

    lock_n = (phase_n == ACQUIRE || phase_n == TRACK) && fine_track_n && dist_track_n
             && !cal_fail_n && clean_n == 5'(LOCK_WINDOW)
             && since_up_n < 5'(LOCK_WINDOW) && since_down_n < 5'(LOCK_WINDOW);

    trim_out = en_dist_n ? trim_dist_n : trim_freq_n;
    if (cal_slot && turn_probe) trim_out = trim_move(trim_out, 1'b1, 7'd1);
  end

  // REGISTERS, ALL ON REF FALLING

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) begin
      phase        <= CALIBRATE ? SEARCH : REALIGN;
      tag_now      <= TAG_NONE;
      tag_1        <= TAG_NONE;
      tag_2        <= TAG_NONE;
      fine_code    <= 10'(FINE0);
      fine_fraction <= 3'd0;
      fine_out     <= 10'(FINE0);
      dist_code    <= 5'(DIST0);
      trim_freq    <= 7'(TRIM_FREQ0);
      trim_dist    <= 7'(TRIM_DIST0);
      en_dist      <= 1'b0;
      gate         <= CALIBRATE;
      align        <= 1'b0;
      calibrated   <= !CALIBRATE;
      searched     <= 1'b0;
      search_index <= 3'd0;
      search_timer <= 11'd0;
      count_start  <= '0;
      cal_count    <= 3'd0;
      cal_wait     <= 2'd0;
      cal_rail     <= 1'b0;
      slot         <= 4'd0;
      frame        <= 2'd0;
      cal_turn     <= 2'd0;
      fine_anchor  <= 10'(FINE0);
      fine_step    <= 3'd2;
      fine_last    <= 1'b0;
      fine_seen    <= 1'b0;
      fine_track   <= 1'b0;
      fine_acc     <= 5'd0;
      fine_blank   <= 4'd0;
      trim_votes   <= 8'd0;
      dist_last    <= 1'b0;
      dist_seen    <= 1'b0;
      dist_track   <= 1'b0;
      dist_acc     <= 5'd0;
      dist_blank   <= 2'd0;
      miss_history <= 16'd0;
      miss_count   <= 5'd0;
      since_up     <= 5'(LOCK_WINDOW);
      since_down   <= 5'(LOCK_WINDOW);
      clean        <= 5'd0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      TRIM         <= 7'(TRIM_FREQ0);
    end else begin
      phase        <= phase_n;
      tag_now      <= tag_now_n;
      tag_1        <= tag_now;
      tag_2        <= tag_1;
      fine_code    <= fine_code_n;
      fine_fraction <= fine_fraction_n;
      fine_out     <= fine_out_n;
      dist_code    <= dist_code_n;
      trim_freq    <= trim_freq_n;
      trim_dist    <= trim_dist_n;
      en_dist      <= en_dist_n;
      gate         <= gate_n;
      align        <= align_n;
      calibrated   <= calibrated_n;
      searched     <= searched_n;
      search_index <= search_index_n;
      search_timer <= search_timer_n;
      count_start  <= count_start_n;
      cal_count    <= cal_count_n;
      cal_wait     <= cal_wait_n;
      cal_rail     <= cal_rail_n;
      slot         <= slot_n;
      frame        <= frame_n;
      cal_turn     <= cal_turn_n;
      fine_anchor  <= fine_anchor_n;
      fine_step    <= fine_step_n;
      fine_last    <= fine_last_n;
      fine_seen    <= fine_seen_n;
      fine_track   <= fine_track_n;
      fine_acc     <= fine_acc_n;
      fine_blank   <= fine_blank_n;
      trim_votes   <= trim_votes_n;
      dist_last    <= dist_last_n;
      dist_seen    <= dist_seen_n;
      dist_track   <= dist_track_n;
      dist_acc     <= dist_acc_n;
      dist_blank   <= dist_blank_n;
      miss_history <= miss_history_n;
      miss_count   <= miss_count_n;
      since_up     <= since_up_n;
      since_down   <= since_down_n;
      clean        <= clean_n;
      lock         <= lock_n;
      cal_fail     <= cal_fail_n;
      TRIM         <= trim_out;
    end

  // OUTPUTS

  assign BAND     = 5'(BAND0);
  assign NSEL     = 4'(NSEL0);
  assign FINE     = fine_out;
  assign DIST     = dist_code;
  assign EN_DIST  = en_dist;
  assign GATE     = gate;
  assign ALIGN    = align;
  assign LOCK     = lock;
  assign CAL_FAIL = cal_fail;
  assign STATE    = {cal_rail, phase};

endmodule
