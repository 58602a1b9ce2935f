// Start-up sequencer, code table, DVFS, loss-of-reference watchdog, registers and the two ESED loops.
module reatick_loop #(
  parameter int BAND0           = 16,
  parameter int FINE0           = 512,
  parameter int DIST0           = 12,
  parameter int TRIM_FREQ0      = 64,
  parameter int TRIM_DIST0      = 64,
  parameter int NSEL0           = 11,   // N - 1, with START 1 or 2
  parameter bit CALIBRATE       = 1,    // START 1: search and calibrate before the realignment
  parameter int DECIMATION      = 4,    // 2 to 8
  parameter int START           = 0,    // 0 start-up, 1 preload and realign, 2 preload in lock
  parameter int TABLE_N         = 0,    // START 1 or 2: N of a second preloaded entry, 0 for none
  parameter int TABLE_BAND      = 16,
  parameter int TABLE_FINE      = 512,
  parameter int TABLE_DIST      = 12,
  parameter int TABLE_TRIM_FREQ = 64,
  parameter int TABLE_TRIM_DIST = 64,
  parameter int FINE_STEP0      = 58,   // counts per 512 fine codes in 1024 cycles, preloaded entries
  parameter int SPACING0        = 455   // fine codes per band, preloaded entries
) (
  input  logic        REF,
  input  logic        RST_N,
  input  logic        DEC,
  input  logic        MISS,
  input  logic        WIN,          // CLK_DIV
  input  logic        CLK_RING,
  input  logic        TIMEOUT,      // EIL realignment timer expired
  input  logic [3:0]  REG_ADDR,
  input  logic [15:0] REG_WDATA,
  input  logic        REG_WE,
  output logic [15:0] REG_RDATA,
  output logic [4:0]  BAND,
  output logic [9:0]  FINE,
  output logic [4:0]  DIST,
  output logic [6:0]  TRIM,
  output logic        EN_DIST,
  output logic        GATE,
  output logic        ALIGN,
  output logic [3:0]  NSEL,
  output logic        LOCK,
  output logic        READY,
  output logic        LOR,
  output logic        CAL_FAIL,
  output logic        N_ERROR,      // N write refused
  output logic        RELOCK_SEARCH,
  output logic [3:0]  STATE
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
  localparam int FINE_LOW = 256;       // band move rule, 25 % and 75 %
  localparam int FINE_HIGH = 767;
  localparam int HOP_LOW = 154;        // drift band hop, 15 % and 85 %
  localparam int HOP_HIGH = 869;
  localparam int RELOCK_CYCLES = 128;
  localparam int VISIT_CYCLES = 1023;  // start-up wait for LOCK at one N
  localparam int MULTIPLY_STEPS = 8;
  localparam int DIVIDE_STEPS = 21;
  localparam int CLEAN_PERIODS = 4;
  localparam int LOAD_SETTLE = 16;     // REF cycles, the shifted FINE settles to an eighth

  // One count in 1024 cycles is about 9 fine steps of 110 ppm
  localparam int FINE_PER_COUNT = 9;

  typedef enum logic [3:0] {
    CAL_FREQ    = 4'd0,
    CAL_DIST    = 4'd1,
    REALIGN     = 4'd2,
    ACQUIRE     = 4'd3,
    TRACK       = 4'd4,
    SEARCH      = 4'd5,
    BAND_SEARCH = 4'd6,
    MEASURE     = 4'd7,
    LOAD        = 4'd8,
    HOLD        = 4'd9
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

  // Register addresses
  localparam logic [3:0] ADDR_N          = 4'd0;
  localparam logic [3:0] ADDR_STATUS     = 4'd1;
  localparam logic [3:0] ADDR_BAND_FINE  = 4'd2;
  localparam logic [3:0] ADDR_DIST_TRIM  = 4'd3;
  localparam logic [3:0] ADDR_TRIM_DIST  = 4'd4;
  localparam logic [3:0] ADDR_GATING     = 4'd5;
  localparam logic [3:0] ADDR_DECIMATION = 4'd6;
  localparam logic [3:0] ADDR_TABLE_N    = 4'd7;
  localparam logic [3:0] ADDR_TABLE_FINE = 4'd8;
  localparam logic [3:0] ADDR_TABLE_BAND = 4'd9;
  localparam logic [3:0] ADDR_TABLE_TRIM = 4'd10;
  localparam logic [3:0] ADDR_TABLE_STEP = 4'd11;
  localparam logic [3:0] ADDR_TABLE_SPACING = 4'd12;

  // Preloaded table entries
  localparam int ENTRY0 = NSEL0 - 5;
  localparam int ENTRY1 = TABLE_N - 6;

  function automatic logic [6:0][4:0] band_table_reset();
    for (int entry = 0; entry < 7; entry++) band_table_reset[entry] = 5'd16;
    if (START != 0) band_table_reset[ENTRY0] = 5'(BAND0);
    if (START != 0 && TABLE_N >= 6 && TABLE_N <= 12) band_table_reset[ENTRY1] = 5'(TABLE_BAND);
  endfunction

  function automatic logic [6:0][11:0] fine_table_reset();
    for (int entry = 0; entry < 7; entry++) fine_table_reset[entry] = 12'd512;
    if (START != 0) fine_table_reset[ENTRY0] = 12'(FINE0);
    if (START != 0 && TABLE_N >= 6 && TABLE_N <= 12) fine_table_reset[ENTRY1] = 12'(TABLE_FINE);
  endfunction

  function automatic logic [6:0][4:0] dist_table_reset();
    for (int entry = 0; entry < 7; entry++) dist_table_reset[entry] = 5'd12;
    if (START != 0) dist_table_reset[ENTRY0] = 5'(DIST0);
    if (START != 0 && TABLE_N >= 6 && TABLE_N <= 12) dist_table_reset[ENTRY1] = 5'(TABLE_DIST);
  endfunction

  function automatic logic [6:0][6:0] trim_table_reset(input bit distortion);
    for (int entry = 0; entry < 7; entry++) trim_table_reset[entry] = 7'd64;
    if (START != 0) trim_table_reset[ENTRY0] = distortion ? 7'(TRIM_DIST0) : 7'(TRIM_FREQ0);
    if (START != 0 && TABLE_N >= 6 && TABLE_N <= 12)
      trim_table_reset[ENTRY1] = distortion ? 7'(TABLE_TRIM_DIST) : 7'(TABLE_TRIM_FREQ);
  endfunction

  // RESET SYNCHRONISERS

  logic [1:0] reset_sync;
  logic       rst_n;
  logic [1:0] win_reset_sync;
  logic       win_rst_n;
  logic       ring_half;
  logic [1:0] ring_reset_sync;
  logic       ring_rst_n;

  always_ff @(negedge REF or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge WIN or negedge RST_N)
    if (!RST_N) win_reset_sync <= 2'b00;
    else        win_reset_sync <= {win_reset_sync[0], 1'b1};

  // The watchdog runs on a fixed divide-by-two of the ring, so it keeps its
  // clock while REF is gone and does not depend on N or the divider's reset.
  always_ff @(posedge CLK_RING or negedge RST_N)
    if (!RST_N) ring_half <= 1'b0;
    else        ring_half <= !ring_half;

  always_ff @(posedge ring_half or negedge RST_N)
    if (!RST_N) ring_reset_sync <= 2'b00;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign rst_n      = reset_sync[1];
  assign win_rst_n  = win_reset_sync[1];
  assign ring_rst_n = ring_reset_sync[1];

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

  // LOSS-OF-REFERENCE WATCHDOG, RING DOMAIN

  // A flop toggled by REF falling is watched from ring_half. The period of
  // the toggle in ring_half cycles is measured all the time, and a gap of
  // twice the last period plus two sets LOR, about two reference periods
  // after the first missing edge. In tracking the watchdog defers to
  // MISS, sampled one ring_half cycle after CLK_DIV falls, while the EIL
  // latch holds it.
  logic       ref_toggle;
  logic [2:0] toggle_sync;
  logic [3:0] win_sync;
  logic [1:0] miss_sync;
  logic [1:0] tracking_sync;
  logic [2:0] timeout_sync;
  logic [7:0] period_count;
  logic [7:0] period_last;
  logic [9:0] period_limit;
  logic [1:0] miss_run;
  logic [2:0] clean_periods;
  logic       lor;
  logic       tracking;
  logic       toggle_seen;
  logic       window_closed;

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= !ref_toggle;

  assign period_limit  = {1'b0, period_last, 1'b0} + 10'd2;
  assign toggle_seen   = toggle_sync[2] != toggle_sync[1];
  assign window_closed = win_sync[3] && !win_sync[2];

  always_ff @(posedge ring_half or negedge ring_rst_n)
    if (!ring_rst_n) begin
      toggle_sync   <= 3'b000;
      win_sync      <= 4'b0000;
      miss_sync     <= 2'b00;
      tracking_sync <= 2'b00;
      timeout_sync  <= 3'b000;
      period_count  <= 8'd0;
      period_last   <= 8'd255;
      miss_run      <= 2'd0;
      clean_periods <= 3'd0;
      lor           <= 1'b0;
    end else begin
      toggle_sync   <= {toggle_sync[1:0], ref_toggle};
      win_sync      <= {win_sync[2:0], WIN};
      miss_sync     <= {miss_sync[0], MISS};
      tracking_sync <= {tracking_sync[0], tracking};
      timeout_sync  <= {timeout_sync[1:0], TIMEOUT};

      if (toggle_seen) period_count <= 8'd1;
      else if (period_count != 8'd255) period_count <= period_count + 8'd1;

      // Periods
      // The last period is kept even when it was long, so a ring that slowed
      // while REF was gone still finds four clean periods.
      if (toggle_seen) begin
        if (period_count != 8'd255) period_last <= period_count;
        if ({2'b00, period_count} <= period_limit) begin
          if (lor && clean_periods == 3'(CLEAN_PERIODS - 1)) begin
            lor           <= 1'b0;
            clean_periods <= 3'd0;
          end else if (lor) begin
            clean_periods <= clean_periods + 3'd1;
          end
        end else begin
          clean_periods <= 3'd0;
        end
      end

      // Missed windows in tracking
      if (window_closed) miss_run <= miss_sync[1] ? ((miss_run == 2'd2) ? miss_run : miss_run + 2'd1) : 2'd0;

      if ((!tracking_sync[1] && {2'b00, period_count} > period_limit)
          || (tracking_sync[1] && window_closed && miss_sync[1] && miss_run != 2'd0)
          || (timeout_sync[2] != timeout_sync[1] && timeout_sync[1])) begin
        lor           <= 1'b1;
        clean_periods <= 3'd0;
      end
    end

  // DEC, MISS, COUNT AND LOR SYNCHRONISERS

  // Latency: the window injected at REF rising k runs in the mode set at
  // REF falling k-1 and decides within about 6 ns (E1D comes at most
  // 1.4 T_ring after injection, T_ring <= 3.4 ns). The first flop takes
  // that decision at REF falling k and the loops use it at REF falling
  // k+2, so tag_2 follows the mode through the same three edges. MISS of
  // window k is valid at REF falling k and takes the same two flops.
  logic [1:0]            dec_sync;
  logic [1:0]            miss_ref_sync;
  logic [1:0]            lor_sync;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] edges_seen;

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) begin
      dec_sync      <= 2'b00;
      miss_ref_sync <= 2'b00;
      lor_sync      <= 2'b00;
      gray_meta     <= '0;
      gray_sync     <= '0;
    end else begin
      dec_sync      <= {dec_sync[0], DEC};
      miss_ref_sync <= {miss_ref_sync[0], MISS};
      lor_sync      <= {lor_sync[0], lor};
      gray_meta     <= edge_gray;
      gray_sync     <= gray_meta;
    end

  always_comb
    for (int bit_index = 0; bit_index < COUNT_BITS; bit_index++)
      edges_seen[bit_index] = ^(gray_sync >> bit_index);

  // STATE REGISTERS

  phase_t      phase;
  tag_t        tag_now;            // mode presented to the next window
  tag_t        tag_1;
  tag_t        tag_2;              // mode of the decision in dec_sync[1]
  logic [4:0]  band_code;
  logic [3:0]  nsel;
  logic [9:0]  fine_code;
  logic [2:0]  fine_fraction;      // eighths of a step, dithered in tracking
  logic [9:0]  fine_out;
  logic [4:0]  dist_code;
  logic [6:0]  trim_freq;
  logic [6:0]  trim_dist;
  logic [6:0]  trim_out;
  logic        en_dist;
  logic        gate;
  logic        align;
  logic        calibrated;
  logic        searched;           // next acquisition follows a count search
  logic        search_next;        // next realignment leads into a band search
  logic        full_search;
  logic        band_moved;
  logic [2:0]  search_index;
  logic [10:0] search_timer;
  logic [COUNT_BITS-1:0] count_start;
  logic [2:0]  band_bit;
  logic [1:0]  measure_step;
  logic [COUNT_BITS-1:0] measure_count;
  logic [4:0]  band_found;
  logic [9:0]  fine_found;
  logic [7:0]  fine_step_count;    // live N: counts per 512 codes in 1024 cycles
  logic [9:0]  spacing;            // live N: fine codes per band
  logic [1:0]  load_step;
  logic [3:0]  target;             // N - 1 being loaded
  logic        drift_negative;
  logic [11:0] drift_magnitude;
  logic [11:0] drift_shift;        // two's complement, target N's codes
  logic [20:0] arith_acc;
  logic [8:0]  arith_rem;
  logic [4:0]  arith_count;
  logic        filling;            // start-up is filling the code table
  logic        go_home;
  logic        ready;
  logic        relock_pending;
  logic [9:0]  wait_timer;
  logic [2:0]  cal_count;
  logic [1:0]  cal_wait;
  logic        cal_rail;
  logic [3:0]  slot;
  logic [3:0]  frame;
  logic [1:0]  cal_turn;           // {probe, EN_DIST} of the next tracking calibration
  logic [9:0]  fine_anchor;        // FINE held at realignment
  logic [9:0]  fine_turn;          // FINE at the last reversal in acquisition
  logic [2:0]  anchor_fraction;    // fraction of a DVFS entry loaded with fine_anchor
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
  logic [3:0]  sign_blank;         // windows after tracking starts that LOCK ignores
  logic        lock;
  logic        cal_fail;
  logic [3:0]  gating;             // frames between gated calibrations, less one
  logic [3:0]  decimation;
  logic [3:0]  table_n;
  logic        error_range;
  logic        error_busy;
  logic        relock_search;
  logic        visit_fail;

  // CODE TABLE, ENTRY N - 6
  logic [6:0][4:0]  table_band;
  logic [6:0][11:0] table_fine;    // two's complement, moved with every band hop
  logic [6:0][2:0]  table_fraction; // tracking fraction at LOCK
  logic [6:0][4:0]  table_dist;
  logic [6:0][6:0]  table_trim_freq;
  logic [6:0][6:0]  table_trim_dist;
  logic [6:0][7:0]  table_step;
  logic [6:0][9:0]  table_spacing;

  // NEXT STATE

  phase_t      phase_n;
  tag_t        tag_now_n;
  logic [4:0]  band_code_n;
  logic [3:0]  nsel_n;
  logic [9:0]  fine_code_n;
  logic [2:0]  fine_fraction_n;
  logic [9:0]  fine_out_n;
  logic [6:0]  trim_out_n;
  logic [4:0]  dist_code_n;
  logic [6:0]  trim_freq_n;
  logic [6:0]  trim_dist_n;
  logic        en_dist_n;
  logic        gate_n;
  logic        align_n;
  logic        calibrated_n;
  logic        searched_n;
  logic        search_next_n;
  logic        full_search_n;
  logic        band_moved_n;
  logic [2:0]  search_index_n;
  logic [10:0] search_timer_n;
  logic [COUNT_BITS-1:0] count_start_n;
  logic [2:0]  band_bit_n;
  logic [1:0]  measure_step_n;
  logic [COUNT_BITS-1:0] measure_count_n;
  logic [4:0]  band_found_n;
  logic [9:0]  fine_found_n;
  logic [7:0]  fine_step_count_n;
  logic [9:0]  spacing_n;
  logic [1:0]  load_step_n;
  logic [3:0]  target_n;
  logic        drift_negative_n;
  logic [11:0] drift_magnitude_n;
  logic [11:0] drift_shift_n;
  logic [20:0] arith_acc_n;
  logic [8:0]  arith_rem_n;
  logic [4:0]  arith_count_n;
  logic        filling_n;
  logic        go_home_n;
  logic        ready_n;
  logic        relock_pending_n;
  logic [9:0]  wait_timer_n;
  logic [2:0]  cal_count_n;
  logic [1:0]  cal_wait_n;
  logic        cal_rail_n;
  logic [3:0]  slot_n;
  logic [3:0]  frame_n;
  logic [1:0]  cal_turn_n;
  logic [9:0]  fine_anchor_n;
  logic [9:0]  fine_turn_n;
  logic [2:0]  anchor_fraction_n;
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
  logic [3:0]  sign_blank_n;
  logic        lock_n;
  logic        cal_fail_n;
  logic [3:0]  gating_n;
  logic [3:0]  decimation_n;
  logic [3:0]  table_n_n;
  logic        error_range_n;
  logic        error_busy_n;
  logic        relock_search_n;
  logic        visit_fail_n;

  logic        decision;
  logic        missed;
  logic        window_used;
  logic        window_missed;
  logic        enter_search;
  logic        start_load;
  logic        count_done;
  logic [9:0]  fine_target;
  logic [10:0] search_end;
  logic [9:0]  search_delta;
  logic [COUNT_BITS-1:0] counted;
  logic signed [COUNT_BITS:0] count_error;
  logic signed [15:0] fine_corrected;
  logic signed [13:0] drift_codes;
  logic signed [13:0] fine_loaded;
  logic [9:0]  remainder_shift;
  logic [2:0]  entry;
  logic [2:0]  entry_target;
  logic [2:0]  row;                // table entry read and written this cycle
  logic [4:0]  row_band;
  logic [11:0] row_fine;
  logic [7:0]  row_step;
  logic [9:0]  row_spacing;
  logic        row_write;          // BAND and FINE of the entry
  logic        row_write_all;
  logic [4:0]  row_band_n;
  logic [11:0] row_fine_n;
  logic [6:0]  cal_step;
  logic [6:0]  trim_sel;
  logic        both_track;
  logic        turn_dist;
  logic        turn_probe;
  logic        vote_probe;
  logic        vote_dist;
  logic        vote_move;
  logic [1:0]  vote_count;
  logic        cal_slot;
  logic [3:0]  write_n;

  assign decision     = dec_sync[1];
  assign missed       = miss_ref_sync[1];
  assign turn_dist    = cal_turn[0];
  assign turn_probe   = cal_turn[1];
  assign cal_step     = (cal_count < 3'd6) ? (7'd32 >> cal_count) : 7'd1;
  assign entry        = 3'(nsel - 4'd5);
  assign entry_target = 3'(target - 4'd5);
  assign tracking     = phase == TRACK;
  assign write_n      = REG_WDATA[3:0];
  assign row          = (phase == LOAD) ? entry_target : entry;
  assign row_band     = table_band[row];
  assign row_fine     = table_fine[row];
  assign row_step     = table_step[row];
  assign row_spacing  = table_spacing[row];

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
    phase_n           = phase;
    tag_now_n         = tag_now;
    band_code_n       = band_code;
    nsel_n            = nsel;
    fine_code_n       = fine_code;
    fine_fraction_n   = fine_fraction;
    dist_code_n       = dist_code;
    trim_freq_n       = trim_freq;
    trim_dist_n       = trim_dist;
    en_dist_n         = en_dist;
    gate_n            = gate;
    align_n           = align;
    calibrated_n      = calibrated;
    searched_n        = searched;
    search_next_n     = search_next;
    full_search_n     = full_search;
    band_moved_n      = band_moved;
    search_index_n    = search_index;
    search_timer_n    = search_timer;
    count_start_n     = count_start;
    band_bit_n        = band_bit;
    measure_step_n    = measure_step;
    measure_count_n   = measure_count;
    band_found_n      = band_found;
    fine_found_n      = fine_found;
    fine_step_count_n = fine_step_count;
    spacing_n         = spacing;
    load_step_n       = load_step;
    target_n          = target;
    drift_negative_n  = drift_negative;
    drift_magnitude_n = drift_magnitude;
    drift_shift_n     = drift_shift;
    arith_acc_n       = arith_acc;
    arith_rem_n       = arith_rem;
    arith_count_n     = arith_count;
    filling_n         = filling;
    go_home_n         = go_home;
    ready_n           = ready;
    relock_pending_n  = relock_pending;
    wait_timer_n      = wait_timer;
    cal_count_n       = cal_count;
    cal_wait_n        = cal_wait;
    cal_rail_n        = cal_rail;
    slot_n            = slot;
    frame_n           = frame;
    cal_turn_n        = cal_turn;
    fine_anchor_n     = fine_anchor;
    fine_turn_n       = fine_turn;
    anchor_fraction_n = anchor_fraction;
    fine_step_n       = fine_step;
    fine_last_n       = fine_last;
    fine_seen_n       = fine_seen;
    fine_track_n      = fine_track;
    fine_acc_n        = fine_acc;
    fine_blank_n      = fine_blank;
    trim_votes_n      = trim_votes;
    dist_last_n       = dist_last;
    dist_seen_n       = dist_seen;
    dist_track_n      = dist_track;
    dist_acc_n        = dist_acc;
    dist_blank_n      = dist_blank;
    miss_history_n    = miss_history;
    miss_count_n      = miss_count;
    since_up_n        = since_up;
    since_down_n      = since_down;
    clean_n           = clean;
    sign_blank_n      = sign_blank;
    gating_n          = gating;
    decimation_n      = decimation;
    table_n_n         = table_n;
    error_range_n     = error_range;
    error_busy_n      = error_busy;
    relock_search_n   = relock_search;
    visit_fail_n      = visit_fail;
    row_write         = 1'b0;
    row_write_all     = 1'b0;
    row_band_n        = row_band;
    row_fine_n        = row_fine;
    lock_n            = 1'b0;
    both_track        = fine_track && dist_track;
    window_used       = 1'b0;
    window_missed     = 1'b0;
    enter_search      = 1'b0;
    start_load        = 1'b0;
    count_done        = 1'b0;
    fine_target       = fine_code;
    search_end        = 11'd0;
    search_delta      = 10'd0;
    counted           = edges_seen - count_start;
    count_error       = '0;
    fine_corrected    = '0;
    drift_codes       = '0;
    fine_loaded       = '0;
    remainder_shift   = '0;
    cal_slot          = 1'b0;
    trim_sel          = trim_freq;
    vote_probe        = 1'b0;
    vote_dist         = 1'b0;
    vote_move         = 1'b0;
    vote_count        = 2'd0;

    case (phase)

      // BAND SEARCH, INJECTION GATED
      // Successive approximation from the top bit with FINE at a quarter of
      // its span. It keeps the highest band that is not fast there, so the
      // FINE search that follows ends within one spacing above 256.
      BAND_SEARCH: begin
        search_timer_n = search_timer + 11'd1;
        if (search_timer == 11'(SEARCH_SETTLE - 1)) count_start_n = edges_seen;
        if (search_timer == 11'(SEARCH_SETTLE - 1 + SEARCH_CYCLES)) begin
          search_timer_n = 11'd0;
          if (counted > COUNT_BITS'(SEARCH_CYCLES)) band_code_n[band_bit] = 1'b0;
          if (band_bit != 3'd0) begin
            band_bit_n = band_bit - 3'd1;
            band_code_n[band_bit - 3'd1] = 1'b1;
          end else begin
            phase_n        = SEARCH;
            fine_code_n    = 10'd512;
            search_index_n = 3'd0;
            full_search_n  = 1'b1;
            band_moved_n   = 1'b0;
          end
        end
      end

      // FINE COUNT SEARCH, INJECTION GATED
      // Each step waits for the DAC to settle, then counts divider edges
      // over 256 REF cycles. The final count over 1024 cycles corrects FINE
      // by the remaining error.
      SEARCH: begin
        search_delta   = 10'd256 >> search_index;
        search_end     = (search_index == 3'(SEARCH_STEPS)) ? 11'(SEARCH_SETTLE - 1 + FINAL_CYCLES)
                                                            : 11'(SEARCH_SETTLE - 1 + SEARCH_CYCLES);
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
            search_index_n = 3'd0;
            cal_count_n    = 3'd0;
            cal_wait_n     = 2'd0;

            // Band move rule, once a search
            if (full_search && !band_moved && fine_code_n > 10'(FINE_HIGH)
                && band_code != 5'(BAND_MAX)) begin
              band_code_n            = band_code + 5'd1;
              band_moved_n           = 1'b1;
              row_write              = 1'b1;
              row_band_n             = row_band + 5'd1;
              row_fine_n             = row_fine - {2'b00, spacing};
            end else if (full_search && !band_moved && fine_code_n < 10'(FINE_LOW)
                         && band_code != 5'd0) begin
              band_code_n            = band_code - 5'd1;
              band_moved_n           = 1'b1;
              row_write              = 1'b1;
              row_band_n             = row_band - 5'd1;
              row_fine_n             = row_fine + {2'b00, spacing};
            end else begin
              searched_n     = 1'b1;
              full_search_n  = 1'b0;
              fine_found_n   = fine_code_n;
              band_found_n   = band_code;
              if (filling && measure_step == 2'd0) begin
                phase_n        = MEASURE;
                fine_code_n    = 10'(FINE_LOW);
              end else if (calibrated) begin
                phase_n = REALIGN;
                gate_n  = 1'b0;
                align_n = 1'b1;
              end else begin
                phase_n = CAL_FREQ;
              end
            end
          end
        end
      end

      // FINE STEP AND BAND SPACING, INJECTION GATED
      // Counts over 1024 cycles at FINE 256 and 768 give the fine step, and
      // one at FINE 256 in the next band gives the spacing in counts. The
      // spacing in fine codes is their ratio times 512.
      MEASURE: begin
        search_timer_n = search_timer + 11'd1;
        if (search_timer == 11'(SEARCH_SETTLE - 1)) count_start_n = edges_seen;
        count_done = search_timer == 11'(SEARCH_SETTLE - 1 + FINAL_CYCLES);
        if (count_done) search_timer_n = 11'd0;

        case (measure_step)
          2'd0: if (count_done) begin
            measure_count_n = counted;
            measure_step_n  = 2'd1;
            fine_code_n     = 10'(FINE_HIGH + 1);
          end
          2'd1: if (count_done) begin
            counted = counted - measure_count;
            if (counted[COUNT_BITS-1] || counted == '0) fine_step_count_n = 8'd1;
            else if (counted > COUNT_BITS'(255))       fine_step_count_n = 8'd255;
            else                                       fine_step_count_n = 8'(counted);
            measure_step_n = 2'd2;
            fine_code_n    = 10'(FINE_LOW);
            band_code_n    = (band_found == 5'(BAND_MAX)) ? band_found - 5'd1 : band_found + 5'd1;
          end
          2'd2: if (count_done) begin
            counted = (band_found == 5'(BAND_MAX)) ? measure_count - counted : counted - measure_count;
            if (counted[COUNT_BITS-1])           counted = '0;
            else if (counted > COUNT_BITS'(255)) counted = COUNT_BITS'(255);
            arith_acc_n    = {4'd0, counted[7:0], 9'd0};
            arith_rem_n    = 9'd0;
            arith_count_n  = 5'd0;
            measure_step_n = 2'd3;
            fine_code_n    = fine_found;
            band_code_n    = band_found;
            search_timer_n = 11'd0;
          end
          default: begin
            search_timer_n  = 11'd0;
            remainder_shift = {arith_rem, arith_acc[20]};
            arith_acc_n     = arith_acc << 1;
            if (remainder_shift >= {2'b00, fine_step_count}) begin
              arith_rem_n    = 9'(remainder_shift - {2'b00, fine_step_count});
              arith_acc_n[0] = 1'b1;
            end else begin
              arith_rem_n    = 9'(remainder_shift);
            end
            arith_count_n = arith_count + 5'd1;
            if (arith_count == 5'(DIVIDE_STEPS - 1)) begin
              spacing_n   = (arith_acc_n > 21'd1023) ? 10'd1023 : 10'(arith_acc_n);
              if (calibrated) phase_n = REALIGN;
              else            phase_n = CAL_FREQ;
              gate_n      = !calibrated;
              align_n     = calibrated;
              cal_count_n = 3'd0;
              cal_wait_n  = 2'd0;
            end
          end
        endcase
      end

      // DCDL CALIBRATION, INJECTION GATED
      // The ring runs free here, so a window has no fixed phase to REF. A
      // decision is taken only on the fourth falling edge after a trim
      // step, which is the first one sure to come from a window that
      // started after the step. Each mode starts from mid-range, so the
      // binary steps reach both rails whatever the trim was before.
      CAL_FREQ, CAL_DIST: begin
        if (cal_wait != 2'd3) begin
          cal_wait_n = cal_wait + 2'd1;
          if (cal_count == 3'd0 && cal_wait == 2'd0) begin
            if (phase == CAL_FREQ) trim_freq_n = 7'd64;
            else                   trim_dist_n = 7'd64;
          end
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
      // The divider takes NSEL at the realigning injection, so a new N
      // always passes through here before its band search.
      REALIGN: begin
        if (cal_wait != 2'd2) begin
          cal_wait_n = cal_wait + 2'd1;
          align_n    = 1'b1;
          gate_n     = 1'b0;
        end else if (search_next) begin
          cal_wait_n     = 2'd0;
          align_n        = 1'b0;
          gate_n         = 1'b1;
          search_next_n  = 1'b0;
          phase_n        = BAND_SEARCH;
          band_code_n    = 5'd16;
          band_bit_n     = 3'd4;
          fine_code_n    = 10'(FINE_LOW);
          search_timer_n = 11'd0;
          measure_step_n = 2'd0;
        end else begin
          cal_wait_n      = 2'd0;
          phase_n         = ACQUIRE;
          align_n         = 1'b0;
          tag_now_n       = TAG_FREQ;
          slot_n          = 4'd1;
          frame_n         = 4'd0;
          searched_n      = 1'b0;
          wait_timer_n    = 10'd0;
          // A DVFS load brings an entry written at LOCK, so its acquisition
          // starts at step 1, with the loaded code standing in for the first
          // reversal.
          fine_anchor_n   = fine_code;
          fine_turn_n     = fine_code;
          fine_fraction_n = 3'd0;
          fine_step_n     = searched ? 3'd4 : relock_pending ? 3'd1 : 3'd2;
          fine_seen_n     = 1'b0;
          fine_track_n    = 1'b0;
          fine_acc_n      = 5'd0;
          fine_blank_n    = 4'd0;
          dist_seen_n     = 1'b0;
          dist_track_n    = 1'b0;
          dist_acc_n      = 5'd0;
          dist_blank_n    = 2'd0;
          miss_history_n  = 16'd0;
          miss_count_n    = 5'd0;
          since_up_n      = 5'(LOCK_WINDOW);
          since_down_n    = 5'(LOCK_WINDOW);
          clean_n         = 5'd0;
        end
      end

      // DVFS LOAD, INJECTION GATED
      // The target's entry goes to the DACs at once, so they settle while
      // the drift is converted. The drift of the live N since its entry was
      // written, in its own fine codes, is scaled by its fine step and
      // divided by the target's to give the same frequency ratio in the
      // target's codes. Whole band spacings are then folded into BAND,
      // moving the target's entry with them, and the shifted FINE settles
      // before the realignment.
      LOAD: begin
        arith_count_n = arith_count + 5'd1;
        case (load_step)
          2'd0: begin
            arith_acc_n = (arith_acc << 1)
                          + (fine_step_count[3'(MULTIPLY_STEPS - 1) - 3'(arith_count)]
                             ? {9'd0, drift_magnitude} : 21'd0);
            if (arith_count == 5'd0) begin
              band_code_n = row_band;
              fine_code_n = row_fine[11] ? 10'd0 : (row_fine > 12'd1023) ? 10'(FINE_MAX) : row_fine[9:0];
              dist_code_n = table_dist[row];
              trim_freq_n = table_trim_freq[row];
              trim_dist_n = table_trim_dist[row];
            end
            if (arith_count == 5'(MULTIPLY_STEPS - 1)) begin
              load_step_n   = 2'd1;
              arith_count_n = 5'd0;
              arith_rem_n   = 9'd0;
            end
          end
          2'd1: begin
            remainder_shift = {arith_rem, arith_acc[20]};
            arith_acc_n     = arith_acc << 1;
            if (remainder_shift >= {2'b00, row_step}) begin
              arith_rem_n    = 9'(remainder_shift - {2'b00, row_step});
              arith_acc_n[0] = 1'b1;
            end else begin
              arith_rem_n    = 9'(remainder_shift);
            end
            if (arith_count == 5'(DIVIDE_STEPS - 1)) begin
              load_step_n   = 2'd2;
              arith_count_n = 5'd0;
              if (arith_acc_n > 21'd2047) drift_shift_n = drift_negative ? -12'sd2047 : 12'sd2047;
              else drift_shift_n = drift_negative ? -arith_acc_n[11:0] : arith_acc_n[11:0];
            end
          end
          2'd2: begin
            fine_loaded = $signed({{2{row_fine[11]}}, row_fine})
                          + $signed({{2{drift_shift[11]}}, drift_shift});
            if (fine_loaded > 14'(HOP_HIGH) && row_band != 5'(BAND_MAX)) begin
              row_write  = 1'b1;
              row_band_n = row_band + 5'd1;
              row_fine_n = row_fine - {2'b00, row_spacing};
            end else if (fine_loaded < 14'(HOP_LOW) && row_band != 5'd0) begin
              row_write  = 1'b1;
              row_band_n = row_band - 5'd1;
              row_fine_n = row_fine + {2'b00, row_spacing};
            end else begin
              load_step_n = 2'd3;
            end
          end
          default: begin
            fine_loaded = $signed({{2{row_fine[11]}}, row_fine})
                          + $signed({{2{drift_shift[11]}}, drift_shift});
            if (fine_loaded < 14'sd0)         fine_code_n = 10'd0;
            else if (fine_loaded > 14'sd1023) fine_code_n = 10'(FINE_MAX);
            else                              fine_code_n = 10'(fine_loaded);
            band_code_n       = row_band;
            fine_step_count_n = row_step;
            spacing_n         = row_spacing;
            anchor_fraction_n = (drift_shift == 12'd0) ? table_fraction[row] : 3'd0;
            arith_count_n     = arith_count;
            search_timer_n    = search_timer + 11'd1;
            if (search_timer == 11'(LOAD_SETTLE - 1)) begin
              search_timer_n   = 11'd0;
              nsel_n           = target;
              phase_n          = REALIGN;
              align_n          = 1'b1;
              gate_n           = 1'b0;
              cal_wait_n       = 2'd0;
              searched_n       = 1'b0;
              relock_pending_n = 1'b1;
            end
          end
        endcase
      end

      // LOSS OF REFERENCE
      // Codes are held. Once LOR clears, a calibrated N goes back to the
      // final count and realigns, and an N still in its start-up begins again.
      HOLD: begin
        if (!lor_sync[1]) begin
          if (calibrated) begin
            phase_n        = SEARCH;
            search_index_n = 3'(SEARCH_STEPS);
            search_timer_n = 11'd0;
            full_search_n  = 1'b0;
          end else begin
            phase_n       = REALIGN;
            search_next_n = 1'b1;
            cal_wait_n    = 2'd0;
            align_n       = 1'b1;
            gate_n        = 1'b0;
          end
        end
      end

      // ACQUISITION AND TRACKING
      default: begin

        // Frame of 16 windows, or one distortion window in four while acquiring
        cal_slot  = both_track && slot == 4'd15 && frame == gating;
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
        if (slot == 4'd15) frame_n = (frame >= gating) ? 4'd0 : frame + 4'd1;
        if (wait_timer != 10'(VISIT_CYCLES)) wait_timer_n = wait_timer + 10'd1;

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
              fine_turn_n = fine_code;
              if (fine_step == 3'd1) fine_track_n = 1'b1;
              else                   fine_step_n  = fine_step >> 1;
            end
            fine_target  = fine_move(fine_code, decision, fine_step_n);
            fine_blank_n = 4'd2;

            // The DAC lags each step, so every reversal overshoots. Tracking
            // starts from the middle of the last two reversals.
            if (fine_track_n)
              fine_target = 10'(({1'b0, fine_turn} + {1'b0, fine_code} + 11'd1) >> 1);

            // After a DVFS load the entry's own code and fraction win where
            // acquisition ends within two codes of them.
            if (fine_track_n && relock_pending
                && {1'b0, fine_target} <= {1'b0, fine_anchor} + 11'd2
                && {1'b0, fine_target} + 11'd2 >= {1'b0, fine_anchor}) begin
              fine_target     = fine_anchor;
              fine_fraction_n = anchor_fraction;
            end
          end else begin
            fine_acc_n = decision ? fine_acc + 5'd1 : fine_acc - 5'd1;
            if (fine_acc_n == {1'b0, decimation} || fine_acc_n == -{1'b0, decimation}) begin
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
            if (dist_acc_n == {1'b0, decimation} || dist_acc_n == -{1'b0, decimation}) begin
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

        // Clamp, around the code held at realignment and following FINE
        // once it tracks, so slow drift reaches the band hop instead
        if ({1'b0, fine_target} >= {1'b0, fine_anchor} + 11'(FINE_CLAMP)
            || {1'b0, fine_target} + 11'(FINE_CLAMP) <= {1'b0, fine_anchor})
          enter_search = 1'b1;
        else
          fine_code_n = fine_target;
        if (fine_track_n) fine_anchor_n = fine_code_n;

        // Drift band hop
        // The spacing measured at start-up keeps the frequency within a
        // fraction of the window, so injection goes on. FINE acquires
        // again at step 2 after the DAC settles.
        if (fine_track && fine_code_n > 10'(HOP_HIGH) && band_code != 5'(BAND_MAX)) begin
          band_code_n         = band_code + 5'd1;
          fine_code_n         = (fine_code_n > spacing) ? fine_code_n - spacing : 10'd0;
          row_write           = 1'b1;
          row_band_n          = row_band + 5'd1;
          row_fine_n          = row_fine - {2'b00, spacing};
        end else if (fine_track && fine_code_n < 10'(HOP_LOW) && band_code != 5'd0) begin
          band_code_n         = band_code - 5'd1;
          fine_code_n         = ({1'b0, fine_code_n} + {1'b0, spacing} > 11'd1023) ? 10'(FINE_MAX)
                                : fine_code_n + spacing;
          row_write           = 1'b1;
          row_band_n          = row_band - 5'd1;
          row_fine_n          = row_fine + {2'b00, spacing};
        end
        if (band_code_n != band_code) begin
          fine_anchor_n   = fine_code_n;
          fine_track_n    = 1'b0;
          fine_fraction_n = 3'd0;
          fine_step_n     = 3'd2;
          fine_seen_n     = 1'b0;
          fine_acc_n      = 5'd0;
          fine_blank_n    = 4'd8;
        end

        // Lock
        if (sign_blank != 4'd0) sign_blank_n = sign_blank - 4'd1;
        if (window_used) begin
          since_up_n   = (since_up   < 5'(LOCK_WINDOW)) ? since_up   + 5'd1 : since_up;
          since_down_n = (since_down < 5'(LOCK_WINDOW)) ? since_down + 5'd1 : since_down;
          clean_n      = (clean      < 5'(LOCK_WINDOW)) ? clean      + 5'd1 : clean;
          if (tag_2 == TAG_FREQ &&  decision && sign_blank == 4'd0) since_up_n   = 5'd0;
          if (tag_2 == TAG_FREQ && !decision && sign_blank == 4'd0) since_down_n = 5'd0;
        end
        if (window_missed) clean_n = 5'd0;
        // Acquisition overshoots at each reversal and takes both signs long
        // before FINE has settled, so LOCK counts signs from the start of
        // tracking only. The first 15 windows of tracking count for no sign
        // either, because the dither alone gives both signs while the
        // fraction is still far off.
        if (fine_track_n && !fine_track) begin
          since_up_n   = 5'(LOCK_WINDOW);
          since_down_n = 5'(LOCK_WINDOW);
          sign_blank_n = 4'd15;
        end

        // DVFS time-out into a search from the loaded band
        // Loops that track by the time-out are given as long again for LOCK,
        // because their code is already inside the capture range.
        if (relock_pending && ((wait_timer == 10'(RELOCK_CYCLES - 1) && !both_track)
                               || wait_timer == 10'(2 * RELOCK_CYCLES - 1))) begin
          enter_search    = 1'b1;
          relock_search_n = 1'b1;
        end

        if (enter_search) begin
          phase_n          = SEARCH;
          tag_now_n        = TAG_NONE;
          gate_n           = 1'b1;
          en_dist_n        = 1'b0;
          fine_code_n      = 10'd512;
          fine_fraction_n  = 3'd0;
          fine_track_n     = 1'b0;
          dist_track_n     = 1'b0;
          search_index_n   = 3'd0;
          search_timer_n   = 11'd0;
          full_search_n    = 1'b1;
          band_moved_n     = 1'b0;
          relock_pending_n = 1'b0;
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
                 || (fine_code_n == 10'd0 && band_code_n == 5'd0)
                 || (fine_code_n == 10'(FINE_MAX) && band_code_n == 5'(BAND_MAX));

    lock_n = (phase_n == ACQUIRE || phase_n == TRACK) && fine_track_n && dist_track_n
             && !cal_fail_n && clean_n == 5'(LOCK_WINDOW)
             && since_up_n < 5'(LOCK_WINDOW) && since_down_n < 5'(LOCK_WINDOW);
    if (lock_n) relock_pending_n = 1'b0;

    // START-UP, ONE N AFTER ANOTHER
    // Each N is entered through a realignment, so the divider takes it
    // before the band search. Its entry is written once it locks, or after
    // a fixed wait with a sticky flag.
    if (filling && (phase == ACQUIRE || phase == TRACK)
        && (lock_n || wait_timer == 10'(VISIT_CYCLES))) begin
      if (!lock_n) visit_fail_n = 1'b1;
      row_write     = 1'b1;
      row_write_all = 1'b1;
      row_band_n    = band_code_n;
      row_fine_n    = {2'b00, fine_code_n};
      if (nsel == 4'd10) begin
        filling_n = 1'b0;
        ready_n   = 1'b1;
        go_home_n = 1'b1;
      end else begin
        nsel_n        = (nsel == 4'd11) ? 4'd5 : nsel + 4'd1;
        phase_n       = REALIGN;
        search_next_n = 1'b1;
        calibrated_n  = 1'b0;
        cal_rail_n    = 1'b0;
        cal_wait_n    = 2'd0;
        align_n       = 1'b1;
        gate_n        = 1'b0;
        en_dist_n     = 1'b0;
        tag_now_n     = TAG_NONE;
        fine_track_n  = 1'b0;
        dist_track_n  = 1'b0;
        lock_n        = 1'b0;
      end
    end

    // REGISTER WRITES
    if (REG_WE) begin
      case (REG_ADDR)
        ADDR_N: begin
          if (write_n < 4'd6 || write_n > 4'd12) error_range_n = 1'b1;
          else if (!ready || !(phase == ACQUIRE || phase == TRACK) || go_home) error_busy_n = 1'b1;
          else if (write_n != nsel + 4'd1) begin
            start_load = 1'b1;
            target_n   = write_n - 4'd1;
          end
        end
        ADDR_STATUS: begin
          if (REG_WDATA[4]) error_range_n   = 1'b0;
          if (REG_WDATA[5]) error_busy_n    = 1'b0;
          if (REG_WDATA[6]) relock_search_n = 1'b0;
          if (REG_WDATA[7]) visit_fail_n    = 1'b0;
        end
        ADDR_GATING:     gating_n = REG_WDATA[3:0];
        ADDR_DECIMATION: decimation_n = (REG_WDATA[3:0] < 4'd2) ? 4'd2
                                        : (REG_WDATA[3:0] > 4'd8) ? 4'd8 : REG_WDATA[3:0];
        ADDR_TABLE_N: begin
          if (write_n < 4'd6 || write_n > 4'd12) error_range_n = 1'b1;
          else table_n_n = write_n;
        end
        default: ;
      endcase
    end

    // The start-up returns to N = 12 through the DVFS load
    if (go_home && (phase == ACQUIRE || phase == TRACK)) begin
      go_home_n  = 1'b0;
      start_load = 1'b1;
      target_n   = 4'd11;
    end

    // DVFS
    if (start_load) begin
      drift_codes       = $signed({4'd0, fine_code}) - $signed({{2{row_fine[11]}}, row_fine});
      drift_negative_n  = drift_codes < 0;
      drift_magnitude_n = (drift_codes > 14'sd4095 || drift_codes < -14'sd4095) ? 12'd4095
                          : (drift_codes < 0) ? 12'(-drift_codes) : 12'(drift_codes);
      phase_n          = LOAD;
      load_step_n      = 2'd0;
      search_timer_n   = 11'd0;
      arith_acc_n      = 21'd0;
      arith_count_n    = 5'd0;
      gate_n           = 1'b1;
      align_n          = 1'b0;
      en_dist_n        = 1'b0;
      tag_now_n        = TAG_NONE;
      fine_track_n     = 1'b0;
      dist_track_n     = 1'b0;
      relock_pending_n = 1'b0;
      lock_n           = 1'b0;
    end

    // Loss of reference wins over everything
    if (lor_sync[1]) begin
      phase_n          = HOLD;
      gate_n           = 1'b1;
      align_n          = 1'b0;
      en_dist_n        = 1'b0;
      tag_now_n        = TAG_NONE;
      fine_track_n     = 1'b0;
      dist_track_n     = 1'b0;
      relock_pending_n = 1'b0;
      lock_n           = 1'b0;
    end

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

    trim_out_n = en_dist_n ? trim_dist_n : trim_freq_n;
    if (cal_slot && turn_probe) trim_out_n = trim_move(trim_out_n, 1'b1, 7'd1);
  end

  // REGISTERS, ALL ON REF FALLING

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) begin
      phase           <= (START == 0) ? REALIGN : (START == 2) ? TRACK : CALIBRATE ? SEARCH : REALIGN;
      tag_now         <= (START == 2) ? TAG_FREQ : TAG_NONE;
      tag_1           <= TAG_NONE;
      tag_2           <= TAG_NONE;
      band_code       <= (START == 0) ? 5'd16 : 5'(BAND0);
      nsel            <= (START == 0) ? 4'd11 : 4'(NSEL0);
      fine_code       <= (START == 0) ? 10'd512 : 10'(FINE0);
      fine_fraction   <= 3'd0;
      fine_out        <= (START == 0) ? 10'd512 : 10'(FINE0);
      dist_code       <= (START == 0) ? 5'd12 : 5'(DIST0);
      trim_freq       <= (START == 0) ? 7'd64 : 7'(TRIM_FREQ0);
      trim_dist       <= (START == 0) ? 7'd64 : 7'(TRIM_DIST0);
      trim_out        <= (START == 0) ? 7'd64 : 7'(TRIM_FREQ0);
      en_dist         <= 1'b0;
      gate            <= START == 1 && CALIBRATE;
      align           <= START == 0 || (START == 1 && !CALIBRATE);
      calibrated      <= START == 2 || (START == 1 && !CALIBRATE);
      searched        <= 1'b0;
      search_next     <= START == 0;
      full_search     <= 1'b1;
      band_moved      <= 1'b0;
      search_index    <= 3'd0;
      search_timer    <= 11'd0;
      count_start     <= '0;
      band_bit        <= 3'd4;
      measure_step    <= 2'd0;
      measure_count   <= '0;
      band_found      <= 5'd16;
      fine_found      <= 10'd512;
      fine_step_count <= 8'(FINE_STEP0);
      spacing         <= 10'(SPACING0);
      load_step       <= 2'd0;
      target          <= 4'd11;
      drift_negative  <= 1'b0;
      drift_magnitude <= 12'd0;
      drift_shift     <= 12'd0;
      arith_acc       <= 21'd0;
      arith_rem       <= 9'd0;
      arith_count     <= 5'd0;
      filling         <= START == 0;
      go_home         <= 1'b0;
      ready           <= START != 0;
      relock_pending  <= 1'b0;
      wait_timer      <= 10'd0;
      cal_count       <= 3'd0;
      cal_wait        <= 2'd0;
      cal_rail        <= 1'b0;
      slot            <= 4'd0;
      frame           <= 4'd0;
      cal_turn        <= 2'd0;
      fine_anchor     <= (START == 0) ? 10'd512 : 10'(FINE0);
      fine_turn       <= (START == 0) ? 10'd512 : 10'(FINE0);
      anchor_fraction <= 3'd0;
      fine_step       <= 3'd2;
      fine_last       <= 1'b0;
      fine_seen       <= 1'b0;
      fine_track      <= START == 2;
      fine_acc        <= 5'd0;
      fine_blank      <= 4'd0;
      trim_votes      <= 8'd0;
      dist_last       <= 1'b0;
      dist_seen       <= 1'b0;
      dist_track      <= START == 2;
      dist_acc        <= 5'd0;
      dist_blank      <= 2'd0;
      miss_history    <= 16'd0;
      miss_count      <= 5'd0;
      since_up        <= (START == 2) ? 5'd0 : 5'(LOCK_WINDOW);
      since_down      <= (START == 2) ? 5'd0 : 5'(LOCK_WINDOW);
      clean           <= (START == 2) ? 5'(LOCK_WINDOW) : 5'd0;
      sign_blank      <= 4'd0;
      lock            <= START == 2;
      cal_fail        <= 1'b0;
      gating          <= 4'd3;
      decimation      <= 4'(DECIMATION);
      table_n         <= 4'd12;
      error_range     <= 1'b0;
      error_busy      <= 1'b0;
      relock_search   <= 1'b0;
      visit_fail      <= 1'b0;
      table_band      <= band_table_reset();
      table_fine      <= fine_table_reset();
      table_dist      <= dist_table_reset();
      table_trim_freq <= trim_table_reset(1'b0);
      table_trim_dist <= trim_table_reset(1'b1);
      table_step      <= {7{8'(FINE_STEP0)}};
      table_spacing   <= {7{10'(SPACING0)}};
      table_fraction  <= '0;
    end else begin
      phase           <= phase_n;
      tag_now         <= tag_now_n;
      tag_1           <= tag_now;
      tag_2           <= tag_1;
      band_code       <= band_code_n;
      nsel            <= nsel_n;
      fine_code       <= fine_code_n;
      fine_fraction   <= fine_fraction_n;
      fine_out        <= fine_out_n;
      dist_code       <= dist_code_n;
      trim_freq       <= trim_freq_n;
      trim_dist       <= trim_dist_n;
      trim_out        <= trim_out_n;
      en_dist         <= en_dist_n;
      gate            <= gate_n;
      align           <= align_n;
      calibrated      <= calibrated_n;
      searched        <= searched_n;
      search_next     <= search_next_n;
      full_search     <= full_search_n;
      band_moved      <= band_moved_n;
      search_index    <= search_index_n;
      search_timer    <= search_timer_n;
      count_start     <= count_start_n;
      band_bit        <= band_bit_n;
      measure_step    <= measure_step_n;
      measure_count   <= measure_count_n;
      band_found      <= band_found_n;
      fine_found      <= fine_found_n;
      fine_step_count <= fine_step_count_n;
      spacing         <= spacing_n;
      load_step       <= load_step_n;
      target          <= target_n;
      drift_negative  <= drift_negative_n;
      drift_magnitude <= drift_magnitude_n;
      drift_shift     <= drift_shift_n;
      arith_acc       <= arith_acc_n;
      arith_rem       <= arith_rem_n;
      arith_count     <= arith_count_n;
      filling         <= filling_n;
      go_home         <= go_home_n;
      ready           <= ready_n;
      relock_pending  <= relock_pending_n;
      wait_timer      <= wait_timer_n;
      cal_count       <= cal_count_n;
      cal_wait        <= cal_wait_n;
      cal_rail        <= cal_rail_n;
      slot            <= slot_n;
      frame           <= frame_n;
      cal_turn        <= cal_turn_n;
      fine_anchor     <= fine_anchor_n;
      fine_turn       <= fine_turn_n;
      anchor_fraction <= anchor_fraction_n;
      fine_step       <= fine_step_n;
      fine_last       <= fine_last_n;
      fine_seen       <= fine_seen_n;
      fine_track      <= fine_track_n;
      fine_acc        <= fine_acc_n;
      fine_blank      <= fine_blank_n;
      trim_votes      <= trim_votes_n;
      dist_last       <= dist_last_n;
      dist_seen       <= dist_seen_n;
      dist_track      <= dist_track_n;
      dist_acc        <= dist_acc_n;
      dist_blank      <= dist_blank_n;
      miss_history    <= miss_history_n;
      miss_count      <= miss_count_n;
      since_up        <= since_up_n;
      since_down      <= since_down_n;
      clean           <= clean_n;
      sign_blank      <= sign_blank_n;
      lock            <= lock_n;
      cal_fail        <= cal_fail_n;
      gating          <= gating_n;
      decimation      <= decimation_n;
      table_n         <= table_n_n;
      error_range     <= error_range_n;
      error_busy      <= error_busy_n;
      relock_search   <= relock_search_n;
      visit_fail      <= visit_fail_n;
      for (int index = 0; index < 7; index++)
        if (row == 3'(index)) begin
          if (row_write) begin
            table_band[index] <= row_band_n;
            table_fine[index] <= row_fine_n;
          end
          if (row_write_all) begin
            table_dist[index]      <= dist_code_n;
            table_trim_freq[index] <= trim_freq_n;
            table_trim_dist[index] <= trim_dist_n;
            table_step[index]      <= fine_step_count;
            table_spacing[index]   <= spacing;
            table_fraction[index]  <= fine_fraction_n;
          end
        end
    end

  // REGISTER READ

  logic [2:0]  read_entry;
  logic [11:0] read_fine;

  assign read_entry = 3'(table_n - 4'd6);
  assign read_fine  = table_fine[read_entry];

  always_comb
    case (REG_ADDR)
      ADDR_N:             REG_RDATA = {12'd0, nsel + 4'd1};
      ADDR_STATUS:        REG_RDATA = {phase, 3'd0, cal_rail, visit_fail, relock_search, error_busy,
                                       error_range, cal_fail, lor, ready, LOCK};
      ADDR_BAND_FINE:     REG_RDATA = {1'b0, band_code, fine_code};
      ADDR_DIST_TRIM:     REG_RDATA = {1'b0, trim_freq, 3'd0, dist_code};
      ADDR_TRIM_DIST:     REG_RDATA = {9'd0, trim_dist};
      ADDR_GATING:        REG_RDATA = {12'd0, gating};
      ADDR_DECIMATION:    REG_RDATA = {12'd0, decimation};
      ADDR_TABLE_N:       REG_RDATA = {12'd0, table_n};
      ADDR_TABLE_FINE:    REG_RDATA = {{4{read_fine[11]}}, read_fine};
      ADDR_TABLE_BAND:    REG_RDATA = {3'd0, table_band[read_entry], 3'd0, table_dist[read_entry]};
      ADDR_TABLE_TRIM:    REG_RDATA = {1'b0, table_trim_freq[read_entry], 1'b0, table_trim_dist[read_entry]};
      ADDR_TABLE_STEP:    REG_RDATA = {8'd0, table_step[read_entry]};
      ADDR_TABLE_SPACING: REG_RDATA = {6'd0, table_spacing[read_entry]};
      default:            REG_RDATA = 16'd0;
    endcase

  // OUTPUTS

  assign BAND          = band_code;
  assign NSEL          = nsel;
  assign FINE          = fine_out;
  assign DIST          = dist_code;
  assign TRIM          = trim_out;
  assign EN_DIST       = en_dist;
  assign GATE          = gate;
  assign ALIGN         = align;
  assign LOCK          = lock && !lor;   // the REF-domain flop holds while REF is gone
  assign READY         = ready;
  assign LOR           = lor;
  assign CAL_FAIL      = cal_fail;
  assign N_ERROR       = error_range || error_busy;
  assign RELOCK_SEARCH = relock_search;
  assign STATE         = phase;

endmodule
