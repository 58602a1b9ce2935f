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
  localparam int SEARCH_SETTLE = 32;   // REF cycles, the DAC tail left in a count is under a count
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
  localparam int MULTIPLY_STEPS = 4;   // two multiplier bits a cycle
  localparam int CONVERT_STEPS = 6;    // two quotient bits a cycle, 12 in all
  localparam int DIVIDE_STEPS = 21;    // spacing at start-up, one bit a cycle
  localparam int CLEAN_PERIODS = 4;
  localparam int LOAD_SETTLE = 21;     // REF cycles after the shifted codes, band step of one
  localparam int LOAD_OCTAVE = 2;      // more for each doubling of the band step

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

  // Reset value of one table entry: the second preload, the first, or the default
  function automatic int preloaded(input int entry, input int default_value, input int first, input int second);
    if (START != 0 && TABLE_N >= 6 && TABLE_N <= 12 && entry == ENTRY1) return second;
    if (START != 0 && entry == ENTRY0) return first;
    return default_value;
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
  // twice the last period plus two sets LOR, three to four reference periods
  // after the last REF fall with the ring running free. The EIL's waits for
  // REF stop the ring and hold that count back, so in tracking two missed
  // windows in a row also set LOR, with MISS sampled one ring_half cycle
  // after CLK_DIV falls while the EIL latch holds it. A gated window neither
  // waits nor misses, and there the gap count alone finds a lost reference.
  logic       ref_toggle;
  logic [2:0] toggle_sync;
  logic [3:0] win_sync;
  logic [1:0] miss_sync;
  logic [1:0] tracking_sync;
  logic       timeout_toggle;
  logic [2:0] timeout_sync;
  logic       timeout_ack;
  logic       timeout_pending;
  logic [7:0] period_count;
  logic [7:0] period_last;
  logic [9:0] period_limit;
  logic [1:0] miss_run;
  logic [2:0] clean_periods;
  logic       lor;
  logic       lor_out;
  logic       tracking;
  logic       toggle_seen;
  logic       window_closed;

  always_ff @(negedge REF or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= !ref_toggle;

  assign period_limit  = {1'b0, period_last, 1'b0} + 10'd2;
  assign toggle_seen   = toggle_sync[2] != toggle_sync[1];
  assign window_closed = win_sync[3] && !win_sync[2];

  // The ring clock stands still while the ring waits for a REF edge, and
  // after a missed window it waits up to the EIL's time-out in every
  // window, so a synchroniser on ring_half alone could see TIMEOUT too late.
  // Its rising edge is caught by a flop of its own and drives LOR at once
  // until the ring domain has taken it into lor.
  always_ff @(posedge TIMEOUT or negedge ring_rst_n)
    if (!ring_rst_n) timeout_toggle <= 1'b0;
    else             timeout_toggle <= !timeout_toggle;

  assign timeout_pending = timeout_toggle != timeout_ack;
  assign lor_out         = lor || timeout_pending;

  always_ff @(posedge ring_half or negedge ring_rst_n)
    if (!ring_rst_n) begin
      toggle_sync   <= 3'b000;
      win_sync      <= 4'b0000;
      miss_sync     <= 2'b00;
      tracking_sync <= 2'b00;
      timeout_sync  <= 3'b000;
      timeout_ack   <= 1'b0;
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
      timeout_sync  <= {timeout_sync[1:0], timeout_toggle};
      timeout_ack   <= timeout_sync[2];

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

      if ({2'b00, period_count} > period_limit
          || (tracking_sync[1] && window_closed && miss_sync[1] && miss_run != 2'd0)
          || timeout_sync[2] != timeout_sync[1]) begin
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
      lor_sync      <= {lor_sync[0], lor_out};
      gray_meta     <= edge_gray;
      gray_sync     <= gray_meta;
    end

  always_comb
    for (int bit_index = 0; bit_index < COUNT_BITS; bit_index++)
      edges_seen[bit_index] = ^(gray_sync >> bit_index);

  // STATE REGISTERS

  typedef struct packed {
    phase_t      phase;
    tag_t        tag_now;                // mode presented to the next window
    tag_t        tag_1;
    tag_t        tag_2;                  // mode of the decision in dec_sync[1]
    logic [4:0]  band_code;
    logic [3:0]  nsel;
    logic [9:0]  fine_code;
    logic [2:0]  fine_fraction;          // eighths of a step, dithered in tracking
    logic [9:0]  fine_out;
    logic [4:0]  dist_code;
    logic [6:0]  trim_freq;
    logic [6:0]  trim_dist;
    logic [6:0]  trim_out;
    logic        en_dist;
    logic        gate;
    logic        align;
    logic        calibrated;
    logic        searched;               // next acquisition follows a count search
    logic        search_next;            // next realignment leads into a band search
    logic        count_next;             // next realignment leads into the final count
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
    logic [7:0]  fine_step_count;        // live N: counts per 512 codes in 1024 cycles
    logic [9:0]  spacing;                // live N: fine codes per band
    logic [1:0]  load_step;
    logic [3:0]  target;                 // N - 1 being loaded
    logic [4:0]  band_from;              // BAND when the load started
    logic        drift_negative;
    logic [11:0] drift_magnitude;
    logic [11:0] drift_shift;            // two's complement, target N's codes
    logic [20:0] arith_acc;
    logic [8:0]  arith_rem;
    logic [4:0]  arith_count;
    logic        filling;                // start-up is filling the code table
    logic        go_home;
    logic        ready;
    logic        relock_pending;
    logic        load_held;              // a DVFS load waits in HOLD for REF
    logic [9:0]  wait_timer;
    logic [2:0]  cal_count;
    logic [1:0]  cal_wait;
    logic        cal_rail;
    logic [3:0]  slot;
    logic [3:0]  frame;
    logic [1:0]  cal_turn;               // {probe, EN_DIST} of the next tracking calibration
    logic [9:0]  fine_anchor;            // FINE held at realignment
    logic [9:0]  fine_turn;              // FINE at the last reversal in acquisition
    logic [2:0]  anchor_fraction;        // fraction of a DVFS entry loaded with fine_anchor
    logic [2:0]  fine_step;
    logic        fine_last;
    logic        fine_seen;
    logic        fine_first;             // no reversal at step 1 yet after a DVFS load
    logic [1:0]  fine_run;               // agreeing decisions of the step-1 walk, 3 once spent
    logic        fine_realigned;         // the walk from this DVFS load has realigned once
    logic        fine_track;
    logic [4:0]  fine_acc;               // two's complement, -8 to 8
    logic [3:0]  fine_blank;
    logic [7:0]  trim_votes;             // {dist up, dist down, freq up, freq down}
    logic        dist_last;
    logic        dist_seen;
    logic        dist_track;
    logic [4:0]  dist_acc;
    logic [1:0]  dist_blank;
    logic        miss_last;              // last tagged window missed, the next one realigns
    logic [15:0] miss_history;
    logic [4:0]  miss_count;
    logic [4:0]  since_up;
    logic [4:0]  since_down;
    logic [4:0]  clean;
    logic [3:0]  sign_blank;             // windows after tracking starts that LOCK ignores
    logic        lock;
    logic        cal_fail;
    logic [3:0]  gating;                 // frames between gated calibrations, less one
    logic [3:0]  decimation;
    logic [3:0]  table_n;
    logic        error_range;
    logic        error_busy;
    logic        relock_search;
    logic        visit_fail;
  } loop_state_t;

  loop_state_t q;                  // flop outputs

  function automatic loop_state_t state_reset();
    loop_state_t start;
    start.phase           = (START == 0) ? REALIGN : (START == 2) ? TRACK : CALIBRATE ? SEARCH : REALIGN;
    start.tag_now         = (START == 2) ? TAG_FREQ : TAG_NONE;
    start.tag_1           = TAG_NONE;
    start.tag_2           = TAG_NONE;
    start.band_code       = (START == 0) ? 5'd16 : 5'(BAND0);
    start.nsel            = (START == 0) ? 4'd11 : 4'(NSEL0);
    start.fine_code       = (START == 0) ? 10'd512 : 10'(FINE0);
    start.fine_fraction   = 3'd0;
    start.fine_out        = (START == 0) ? 10'd512 : 10'(FINE0);
    start.dist_code       = (START == 0) ? 5'd12 : 5'(DIST0);
    start.trim_freq       = (START == 0) ? 7'd64 : 7'(TRIM_FREQ0);
    start.trim_dist       = (START == 0) ? 7'd64 : 7'(TRIM_DIST0);
    start.trim_out        = (START == 0) ? 7'd64 : 7'(TRIM_FREQ0);
    start.en_dist         = 1'b0;
    start.gate            = START == 1 && CALIBRATE;
    start.align           = START == 0 || (START == 1 && !CALIBRATE);
    start.calibrated      = START == 2 || (START == 1 && !CALIBRATE);
    start.searched        = 1'b0;
    start.search_next     = START == 0;
    start.count_next      = 1'b0;
    start.full_search     = 1'b1;
    start.band_moved      = 1'b0;
    start.search_index    = 3'd0;
    start.search_timer    = 11'd0;
    start.count_start     = '0;
    start.band_bit        = 3'd4;
    start.measure_step    = 2'd0;
    start.measure_count   = '0;
    start.band_found      = 5'd16;
    start.fine_found      = 10'd512;
    start.fine_step_count = 8'(FINE_STEP0);
    start.spacing         = 10'(SPACING0);
    start.load_step       = 2'd0;
    start.target          = 4'd11;
    start.band_from       = 5'd16;
    start.drift_negative  = 1'b0;
    start.drift_magnitude = 12'd0;
    start.drift_shift     = 12'd0;
    start.arith_acc       = 21'd0;
    start.arith_rem       = 9'd0;
    start.arith_count     = 5'd0;
    start.filling         = START == 0;
    start.go_home         = 1'b0;
    start.ready           = START != 0;
    start.relock_pending  = 1'b0;
    start.load_held       = 1'b0;
    start.wait_timer      = 10'd0;
    start.cal_count       = 3'd0;
    start.cal_wait        = 2'd0;
    start.cal_rail        = 1'b0;
    start.slot            = 4'd0;
    start.frame           = 4'd0;
    start.cal_turn        = 2'd0;
    start.fine_anchor     = (START == 0) ? 10'd512 : 10'(FINE0);
    start.fine_turn       = (START == 0) ? 10'd512 : 10'(FINE0);
    start.anchor_fraction = 3'd0;
    start.fine_step       = 3'd2;
    start.fine_last       = 1'b0;
    start.fine_seen       = 1'b0;
    start.fine_first      = 1'b0;
    start.fine_run        = 2'd0;
    start.fine_realigned  = 1'b0;
    start.fine_track      = START == 2;
    start.fine_acc        = 5'd0;
    start.fine_blank      = 4'd0;
    start.trim_votes      = 8'd0;
    start.dist_last       = 1'b0;
    start.dist_seen       = 1'b0;
    start.dist_track      = START == 2;
    start.dist_acc        = 5'd0;
    start.dist_blank      = 2'd0;
    start.miss_last       = 1'b0;
    start.miss_history    = 16'd0;
    start.miss_count      = 5'd0;
    start.since_up        = (START == 2) ? 5'd0 : 5'(LOCK_WINDOW);
    start.since_down      = (START == 2) ? 5'd0 : 5'(LOCK_WINDOW);
    start.clean           = (START == 2) ? 5'(LOCK_WINDOW) : 5'd0;
    start.sign_blank      = 4'd0;
    start.lock            = START == 2;
    start.cal_fail        = 1'b0;
    start.gating          = 4'd3;
    start.decimation      = 4'(DECIMATION);
    start.table_n         = 4'd12;
    start.error_range     = 1'b0;
    start.error_busy      = 1'b0;
    start.relock_search   = 1'b0;
    start.visit_fail      = 1'b0;
    return start;
  endfunction

  // CODE TABLE, ENTRY N - 6
  logic [6:0][4:0]  table_band;
  logic [6:0][11:0] table_fine;    // two's complement, moved with every band hop
  logic [6:0][2:0]  table_fraction; // tracking fraction at LOCK
  logic [6:0][4:0]  table_dist;
  logic [6:0][6:0]  table_trim_freq;
  logic [6:0][6:0]  table_trim_dist;
  logic [6:0][7:0]  table_step;
  logic [6:0][9:0]  table_spacing;

  logic        decision;
  logic        missed;
  logic [2:0]  entry;
  logic [2:0]  entry_target;
  logic [2:0]  row;                // table entry read and written this cycle
  logic [4:0]  row_band;
  logic [11:0] row_fine;
  logic [7:0]  row_step;
  logic [9:0]  row_spacing;
  logic [6:0]  cal_step;
  logic        turn_dist;
  logic        turn_probe;
  logic [3:0]  write_n;

  assign decision     = dec_sync[1];
  assign missed       = miss_ref_sync[1];
  assign turn_dist    = q.cal_turn[0];
  assign turn_probe   = q.cal_turn[1];
  assign cal_step     = (q.cal_count < 3'd6) ? (7'd32 >> q.cal_count) : 7'd1;
  assign entry        = 3'(q.nsel - 4'd5);
  assign entry_target = 3'(q.target - 4'd5);
  assign tracking     = q.phase == TRACK;
  assign write_n      = REG_WDATA[3:0];
  assign row          = (q.phase == LOAD) ? entry_target : entry;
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

  // One restoring division step on {remainder, dividend}. The dividend
  // shifts out at the top and the quotient bit shifts in at the bottom.
  function automatic logic [29:0] divide_step(input logic [29:0] partial, input logic [7:0] divisor);
    logic [9:0] trial;
    trial = partial[29:20];
    if (trial >= {2'b00, divisor}) divide_step = {9'(trial - {2'b00, divisor}), partial[19:0], 1'b1};
    else                           divide_step = {trial[8:0], partial[19:0], 1'b0};
  endfunction

  // NEXT STATE AND REGISTERS, ALL ON REF FALLING

  always_ff @(negedge REF or negedge rst_n) begin : registers
    loop_state_t d;                // next state
    logic        window_used;
    logic        window_open;       // not gated, so it can miss and realign
    logic        window_missed;
    logic        enter_search;
    logic        start_load;
    logic        count_done;
    logic [9:0]  fine_target;
    logic [9:0]  fine_middle;            // lower code of the first reversal after a load
    logic        fine_near;              // the entry's code is one of its two codes
    logic        fine_far;               // both codes more than two codes from the entry's
    logic        walk_realign;
    logic [10:0] search_end;
    logic [9:0]  search_delta;
    logic [COUNT_BITS-1:0] counted;
    logic signed [COUNT_BITS:0] count_error;
    logic signed [15:0] fine_corrected;
    logic signed [13:0] drift_codes;
    logic signed [13:0] fine_loaded;
    logic [1:0]  multiplier_bits;
    logic        row_write;         // BAND and FINE of the entry
    logic        row_write_all;
    logic [4:0]  row_band_n;
    logic [11:0] row_fine_n;
    logic [6:0]  trim_sel;
    logic        both_track;
    logic        vote_probe;
    logic        vote_dist;
    logic        vote_move;
    logic [1:0]  vote_count;
    logic [2:0]  vote_shift;
    logic        cal_slot;
    logic [4:0]  band_step;
    logic [10:0] load_wait;

    if (!rst_n) begin
      q               <= state_reset();
      for (int entry = 0; entry < 7; entry++) begin
        table_band[entry]      <= 5'(preloaded(entry, 16, BAND0, TABLE_BAND));
        table_fine[entry]      <= 12'(preloaded(entry, 512, FINE0, TABLE_FINE));
        table_dist[entry]      <= 5'(preloaded(entry, 12, DIST0, TABLE_DIST));
        table_trim_freq[entry] <= 7'(preloaded(entry, 64, TRIM_FREQ0, TABLE_TRIM_FREQ));
        table_trim_dist[entry] <= 7'(preloaded(entry, 64, TRIM_DIST0, TABLE_TRIM_DIST));
      end
      table_step      <= {7{8'(FINE_STEP0)}};
      table_spacing   <= {7{10'(SPACING0)}};
      table_fraction  <= '0;
    end else begin
      d       = q;
      d.tag_1 = q.tag_now;
      d.tag_2 = q.tag_1;
      row_write         = 1'b0;
      row_write_all     = 1'b0;
      row_band_n        = row_band;
      row_fine_n        = row_fine;
      d.lock            = 1'b0;
      both_track        = q.fine_track && q.dist_track;
      window_used       = 1'b0;
      window_open       = 1'b0;
      window_missed     = 1'b0;
      enter_search      = 1'b0;
      start_load        = 1'b0;
      count_done        = 1'b0;
      fine_target       = q.fine_code;
      fine_middle       = q.fine_code;
      fine_near         = 1'b0;
      fine_far          = 1'b0;
      walk_realign      = 1'b0;
      search_end        = 11'd0;
      search_delta      = 10'd0;
      counted           = edges_seen - q.count_start;
      count_error       = '0;
      fine_corrected    = '0;
      drift_codes       = '0;
      fine_loaded       = '0;
      multiplier_bits   = 2'd0;
      cal_slot          = 1'b0;
      band_step         = 5'd0;
      load_wait         = 11'd0;
      trim_sel          = q.trim_freq;
      vote_probe        = 1'b0;
      vote_dist         = 1'b0;
      vote_move         = 1'b0;
      vote_count        = 2'd0;
      vote_shift        = 3'd0;

      case (q.phase)

        // BAND SEARCH, INJECTION GATED
        // Successive approximation from the top bit with FINE at a quarter of
        // its span. It keeps the highest band that is not fast there, so the
        // FINE search that follows ends within one spacing above 256.
        BAND_SEARCH: begin
          d.search_timer = q.search_timer + 11'd1;
          if (q.search_timer == 11'(SEARCH_SETTLE - 1)) d.count_start = edges_seen;
          if (q.search_timer == 11'(SEARCH_SETTLE - 1 + SEARCH_CYCLES)) begin
            d.search_timer = 11'd0;
            if (counted > COUNT_BITS'(SEARCH_CYCLES)) d.band_code = d.band_code & ~(5'd1 << q.band_bit);
            if (q.band_bit != 3'd0) begin
              d.band_bit = q.band_bit - 3'd1;
              d.band_code = d.band_code | (5'd1 << (q.band_bit - 3'd1));
            end else begin
              d.phase        = SEARCH;
              d.fine_code    = 10'd512;
              d.search_index = 3'd0;
              d.full_search  = 1'b1;
              d.band_moved   = 1'b0;
            end
          end
        end

        // FINE COUNT SEARCH, INJECTION GATED
        // Each step waits for the DAC to settle, then counts divider edges
        // over 256 REF cycles. The final count over 1024 cycles corrects FINE
        // by the remaining error.
        SEARCH: begin
          search_delta   = 10'd256 >> q.search_index;
          search_end     = (q.search_index == 3'(SEARCH_STEPS)) ? 11'(SEARCH_SETTLE - 1 + FINAL_CYCLES)
                                                              : 11'(SEARCH_SETTLE - 1 + SEARCH_CYCLES);
          d.search_timer = q.search_timer + 11'd1;
          if (q.search_index == 3'd0 && q.search_timer == 11'd0) d.fine_code = 10'd512;
          if (q.search_timer == 11'(SEARCH_SETTLE - 1)) d.count_start = edges_seen;

          if (q.search_timer == search_end) begin
            d.search_timer = 11'd0;
            if (q.search_index != 3'(SEARCH_STEPS)) begin
              d.search_index = q.search_index + 3'd1;
              if (counted > COUNT_BITS'(SEARCH_CYCLES)) d.fine_code = q.fine_code - search_delta;
              else                                      d.fine_code = q.fine_code + search_delta;
            end else begin
              count_error = $signed({1'b0, counted}) - $signed((COUNT_BITS+1)'(FINAL_CYCLES));
              if (count_error > 13'sd56)  count_error = 13'sd56;
              if (count_error < -13'sd56) count_error = -13'sd56;
              fine_corrected = $signed({6'd0, q.fine_code}) - count_error * FINE_PER_COUNT;
              if (fine_corrected < 16'sd0)              d.fine_code = 10'd0;
              else if (fine_corrected > 16'sd1023)      d.fine_code = 10'(FINE_MAX);
              else                                      d.fine_code = 10'(fine_corrected);
              d.search_index = 3'd0;
              d.cal_count    = 3'd0;
              d.cal_wait     = 2'd0;

              // Band move rule, once a search
              if (q.full_search && !q.band_moved && d.fine_code > 10'(FINE_HIGH)
                  && q.band_code != 5'(BAND_MAX)) begin
                d.band_code            = q.band_code + 5'd1;
                d.band_moved           = 1'b1;
                row_write              = 1'b1;
                row_band_n             = row_band + 5'd1;
                row_fine_n             = row_fine - {2'b00, q.spacing};
              end else if (q.full_search && !q.band_moved && d.fine_code < 10'(FINE_LOW)
                           && q.band_code != 5'd0) begin
                d.band_code            = q.band_code - 5'd1;
                d.band_moved           = 1'b1;
                row_write              = 1'b1;
                row_band_n             = row_band - 5'd1;
                row_fine_n             = row_fine + {2'b00, q.spacing};
              end else begin
                d.searched     = 1'b1;
                d.full_search  = 1'b0;
                d.fine_found   = d.fine_code;
                d.band_found   = q.band_code;
                if (q.filling && q.measure_step == 2'd0) begin
                  d.phase        = MEASURE;
                  d.fine_code    = 10'(FINE_LOW);
                end else if (q.calibrated) begin
                  d.phase = REALIGN;
                  d.gate  = 1'b0;
                  d.align = 1'b1;
                end else begin
                  d.phase = CAL_FREQ;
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
          d.search_timer = q.search_timer + 11'd1;
          if (q.search_timer == 11'(SEARCH_SETTLE - 1)) d.count_start = edges_seen;
          count_done = q.search_timer == 11'(SEARCH_SETTLE - 1 + FINAL_CYCLES);
          if (count_done) d.search_timer = 11'd0;

          case (q.measure_step)
            2'd0: if (count_done) begin
              d.measure_count = counted;
              d.measure_step  = 2'd1;
              d.fine_code     = 10'(FINE_HIGH + 1);
            end
            2'd1: if (count_done) begin
              counted = counted - q.measure_count;
              if (counted[COUNT_BITS-1] || counted == '0) d.fine_step_count = 8'd1;
              else if (counted > COUNT_BITS'(255))       d.fine_step_count = 8'd255;
              else                                       d.fine_step_count = 8'(counted);
              d.measure_step = 2'd2;
              d.fine_code    = 10'(FINE_LOW);
              d.band_code    = (q.band_found == 5'(BAND_MAX)) ? q.band_found - 5'd1 : q.band_found + 5'd1;
            end
            2'd2: if (count_done) begin
              counted = (q.band_found == 5'(BAND_MAX)) ? q.measure_count - counted : counted - q.measure_count;
              if (counted[COUNT_BITS-1])           counted = '0;
              else if (counted > COUNT_BITS'(255)) counted = COUNT_BITS'(255);
              d.arith_acc    = {4'd0, counted[7:0], 9'd0};
              d.arith_rem    = 9'd0;
              d.arith_count  = 5'd0;
              d.measure_step = 2'd3;
              d.fine_code    = q.fine_found;
              d.band_code    = q.band_found;
              d.search_timer = 11'd0;
            end
            default: begin
              d.search_timer = 11'd0;
              {d.arith_rem, d.arith_acc} = divide_step({q.arith_rem, q.arith_acc}, q.fine_step_count);
              d.arith_count = q.arith_count + 5'd1;
              if (q.arith_count == 5'(DIVIDE_STEPS - 1)) begin
                d.spacing   = (d.arith_acc > 21'd1023) ? 10'd1023 : 10'(d.arith_acc);
                if (q.calibrated) d.phase = REALIGN;
                else            d.phase = CAL_FREQ;
                d.gate      = !q.calibrated;
                d.align     = q.calibrated;
                d.cal_count = 3'd0;
                d.cal_wait  = 2'd0;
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
          if (q.cal_wait != 2'd3) begin
            d.cal_wait = q.cal_wait + 2'd1;
            if (q.cal_count == 3'd0 && q.cal_wait == 2'd0) begin
              if (q.phase == CAL_FREQ) d.trim_freq = 7'd64;
              else                   d.trim_dist = 7'd64;
            end
          end else begin
            d.cal_wait = 2'd0;
            if (q.phase == CAL_FREQ) d.trim_freq = trim_move(q.trim_freq, !decision, cal_step);
            else                   d.trim_dist = trim_move(q.trim_dist, !decision, cal_step);

            if (q.cal_count != CAL_DECISIONS - 1) begin
              d.cal_count = q.cal_count + 3'd1;
            end else begin
              d.cal_count = 3'd0;
              trim_sel = (q.phase == CAL_FREQ) ? d.trim_freq : d.trim_dist;
              if (trim_sel == 7'd0 || trim_sel == 7'(TRIM_MAX)) d.cal_rail = 1'b1;
              if (q.phase == CAL_FREQ) begin
                d.phase   = CAL_DIST;
                d.en_dist = 1'b1;
              end else begin
                d.phase      = REALIGN;
                d.calibrated = 1'b1;
                d.en_dist    = 1'b0;
                d.gate       = 1'b0;
                d.align      = 1'b1;
              end
            end
          end
        end

        // REALIGNMENT, ALIGN HIGH FOR TWO REF CYCLES
        // The divider takes NSEL at the realigning injection, so a new N
        // always passes through here before its band search.
        REALIGN: begin
          if (q.cal_wait != 2'd2) begin
            d.cal_wait = q.cal_wait + 2'd1;
            d.align    = 1'b1;
            d.gate     = 1'b0;
          end else if (q.search_next) begin
            d.cal_wait     = 2'd0;
            d.align        = 1'b0;
            d.gate         = 1'b1;
            d.search_next  = 1'b0;
            d.phase        = BAND_SEARCH;
            d.band_code    = 5'd16;
            d.band_bit     = 3'd4;
            d.fine_code    = 10'(FINE_LOW);
            d.search_timer = 11'd0;
            d.measure_step = 2'd0;
          end else if (q.count_next) begin
            d.cal_wait     = 2'd0;
            d.align        = 1'b0;
            d.gate         = 1'b1;
            d.count_next   = 1'b0;
            d.phase        = SEARCH;
            d.search_index = 3'(SEARCH_STEPS);
            d.search_timer = 11'd0;
            d.full_search  = 1'b0;
          end else begin
            d.cal_wait      = 2'd0;
            d.phase         = ACQUIRE;
            d.align         = 1'b0;
            d.tag_now       = TAG_FREQ;
            d.slot          = 4'd1;
            d.frame         = 4'd0;
            d.searched      = 1'b0;
            d.wait_timer    = 10'd0;
            // A DVFS load brings an entry written at LOCK, so its acquisition
            // starts at step 1, with the loaded code standing in for the first
            // reversal.
            d.fine_anchor   = q.fine_code;
            d.fine_turn     = q.fine_code;
            d.fine_fraction = 3'd0;
            d.fine_step     = q.searched ? 3'd4 : q.relock_pending ? 3'd1 : 3'd2;
            d.fine_seen     = 1'b0;
            d.fine_first    = q.relock_pending;
            d.fine_run      = 2'd0;
            d.fine_track    = 1'b0;
            d.fine_acc      = 5'd0;
            d.fine_blank    = 4'd0;
            d.dist_seen     = 1'b0;
            d.dist_track    = 1'b0;
            d.dist_acc      = 5'd0;
            d.dist_blank    = 2'd0;
            d.miss_last     = 1'b0;
            d.miss_history  = 16'd0;
            d.miss_count    = 5'd0;
            d.since_up      = 5'(LOCK_WINDOW);
            d.since_down    = 5'(LOCK_WINDOW);
            d.clean         = 5'd0;
          end
        end

        // DVFS LOAD, INJECTION GATED
        // The target's entry goes to the DACs at once, so they settle while
        // the drift is converted. The drift of the live N since its entry was
        // written, in its own fine codes, is scaled by its fine step and
        // divided by the target's to give the same frequency ratio in the
        // target's codes, two bits a cycle. Whole band spacings are then
        // folded into BAND, moving the target's entry with them, and the
        // shifted FINE settles before the realignment.
        LOAD: begin
          d.arith_count = q.arith_count + 5'd1;
          case (q.load_step)
            2'd0: begin
              multiplier_bits = 2'(q.fine_step_count >> {~q.arith_count[1:0], 1'b0});
              d.arith_acc     = (q.arith_acc << 2)
                                + (multiplier_bits[1] ? {8'd0, q.drift_magnitude, 1'b0} : 21'd0)
                                + (multiplier_bits[0] ? {9'd0, q.drift_magnitude} : 21'd0);
              if (q.arith_count == 5'd0) begin
                d.band_code = row_band;
                d.fine_code = row_fine[11] ? 10'd0 : (row_fine > 12'd1023) ? 10'(FINE_MAX) : row_fine[9:0];
                d.dist_code = table_dist[row];
                d.trim_freq = table_trim_freq[row];
                d.trim_dist = table_trim_dist[row];
              end

              // The division keeps only the 12 low quotient bits, so a
              // product of 4096 divisors or more saturates here.
              if (q.arith_count == 5'(MULTIPLY_STEPS - 1)) begin
                d.arith_count = 5'd0;
                if (d.arith_acc[20:12] >= {1'b0, row_step}) begin
                  d.load_step   = 2'd2;
                  d.drift_shift = q.drift_negative ? -12'sd2047 : 12'sd2047;
                end else begin
                  d.load_step   = 2'd1;
                  d.arith_rem   = d.arith_acc[20:12];
                  d.arith_acc   = d.arith_acc << 9;
                end
              end
            end
            2'd1: begin
              {d.arith_rem, d.arith_acc} = divide_step(divide_step({q.arith_rem, q.arith_acc}, row_step), row_step);
              if (q.arith_count == 5'(CONVERT_STEPS - 1)) begin
                d.load_step   = 2'd2;
                d.arith_count = 5'd0;
                if (d.arith_acc[11:0] > 12'd2047) d.drift_shift = q.drift_negative ? -12'sd2047 : 12'sd2047;
                else d.drift_shift = q.drift_negative ? -d.arith_acc[11:0] : d.arith_acc[11:0];
              end
            end
            2'd2: begin
              fine_loaded = $signed({{2{row_fine[11]}}, row_fine})
                            + $signed({{2{q.drift_shift[11]}}, q.drift_shift});
              if (fine_loaded > 14'(HOP_HIGH) && row_band != 5'(BAND_MAX)) begin
                row_write  = 1'b1;
                row_band_n = row_band + 5'd1;
                row_fine_n = row_fine - {2'b00, row_spacing};
              end else if (fine_loaded < 14'(HOP_LOW) && row_band != 5'd0) begin
                row_write  = 1'b1;
                row_band_n = row_band - 5'd1;
                row_fine_n = row_fine + {2'b00, row_spacing};
              end else begin
                d.load_step = 2'd3;
              end
            end
            default: begin
              fine_loaded = $signed({{2{row_fine[11]}}, row_fine})
                            + $signed({{2{q.drift_shift[11]}}, q.drift_shift});
              if (fine_loaded < 14'sd0)         d.fine_code = 10'd0;
              else if (fine_loaded > 14'sd1023) d.fine_code = 10'(FINE_MAX);
              else                              d.fine_code = 10'(fine_loaded);
              d.band_code       = row_band;
              d.fine_step_count = row_step;
              d.spacing         = row_spacing;
              d.anchor_fraction = (q.drift_shift == 12'd0) ? table_fraction[row] : 3'd0;
              d.arith_count     = q.arith_count;
              d.search_timer    = q.search_timer + 11'd1;

              // The DAC's slow tail holds a fixed share of the step, so the
              // wait grows with the logarithm of the band step.
              band_step = (row_band > q.band_from) ? row_band - q.band_from : q.band_from - row_band;
              load_wait = 11'(LOAD_SETTLE);
              for (int octave = 1; octave < 5; octave++)
                if (band_step >= 5'(1 << octave)) load_wait = load_wait + 11'(LOAD_OCTAVE);
              if (q.search_timer == load_wait - 11'd1) begin
                d.search_timer   = 11'd0;
                d.nsel           = q.target;
                d.phase          = REALIGN;
                d.align          = 1'b1;
                d.gate           = 1'b0;
                d.cal_wait       = 2'd0;
                d.searched       = 1'b0;
                d.relock_pending = 1'b1;
                d.fine_realigned = 1'b0;
              end
            end
          endcase
        end

        // LOSS OF REFERENCE
        // Codes are held. Once LOR clears, a DVFS load goes on where it
        // stopped. A calibrated N realigns, runs the final count and realigns
        // again, and an N still in its start-up begins again. LOR gates the
        // realignment that loads a new N into the divider, so every way out
        // realigns before it counts.
        HOLD: begin
          if (!lor_sync[1]) begin
            if (q.load_held) begin
              d.phase     = LOAD;
              d.load_held = 1'b0;
            end else if (q.calibrated) begin
              d.phase      = REALIGN;
              d.count_next = 1'b1;
              d.cal_wait   = 2'd0;
              d.align      = 1'b1;
              d.gate       = 1'b0;
            end else begin
              d.phase       = REALIGN;
              d.search_next = 1'b1;
              d.cal_wait    = 2'd0;
              d.align       = 1'b1;
              d.gate        = 1'b0;
            end
          end
        end

        // ACQUISITION AND TRACKING
        default: begin

          // Frame of 16 windows, or one distortion window in four while acquiring
          cal_slot  = both_track && q.slot == 4'd15 && q.frame == q.gating;
          d.gate    = cal_slot;
          if (both_track) d.en_dist = (q.slot >= 4'd12 && q.slot <= 4'd14) || (cal_slot && turn_dist);
          else            d.en_dist = (q.slot & 4'd3) == 4'd3;
          if (!cal_slot && d.en_dist) d.tag_now = TAG_DIST;
          else if (!cal_slot)         d.tag_now = TAG_FREQ;
          else case (q.cal_turn)
            2'b00:   d.tag_now = TAG_CAL_FREQ;
            2'b01:   d.tag_now = TAG_CAL_DIST;
            2'b10:   d.tag_now = TAG_PRB_FREQ;
            default: d.tag_now = TAG_PRB_DIST;
          endcase
          if (cal_slot) d.cal_turn = q.cal_turn + 2'd1;
          d.slot = q.slot + 4'd1;
          if (q.slot == 4'd15) d.frame = (q.frame >= q.gating) ? 4'd0 : q.frame + 4'd1;
          if (q.wait_timer != 10'(VISIT_CYCLES)) d.wait_timer = q.wait_timer + 10'd1;

          // Missed windows
          // A window that did not inject measured only T_ring, so its
          // decision is dropped everywhere below. The EIL realigns the ring
          // in the next window it does not gate, which injects without MISS,
          // and that decision is dropped too, as after a realignment.
          window_open    = q.tag_2 == TAG_FREQ || q.tag_2 == TAG_DIST;
          window_used    = q.tag_2 != TAG_NONE && !missed && !(q.miss_last && window_open);
          window_missed  = q.tag_2 != TAG_NONE && missed;
          if (window_open) d.miss_last = missed;
          d.miss_history = (q.miss_history << 1) | 16'(window_missed);
          d.miss_count   = q.miss_count + 5'(window_missed) - 5'(q.miss_history >> 15);
          if (d.miss_count >= 5'(MISS_LIMIT)) enter_search = 1'b1;

          // Frequency loop
          if (q.fine_blank != 4'd0) d.fine_blank = q.fine_blank - 4'd1;
          if (window_missed) begin
            d.fine_track    = 1'b0;
            d.fine_fraction = 3'd0;
            d.fine_step     = 3'd2;
            d.fine_seen     = 1'b0;
            d.fine_acc      = 5'd0;

            // A miss on the way from a stale DVFS entry comes from phase that
            // built up while the early REF pulled the ring only part of the
            // way, and the EIL's realignment clears it, so step 1 goes on.
            if (q.fine_first) d.fine_step = 3'd1;
          end else if (window_used && q.tag_2 == TAG_FREQ && q.fine_blank == 4'd0) begin
            if (!q.fine_track) begin
              d.fine_seen = 1'b1;
              d.fine_last = decision;
              // A walk from a DVFS load that agrees with itself for four
              // decisions goes on at step 2, once, because the entry is then
              // stale by four codes or more.
              if (q.fine_seen && decision != q.fine_last) begin
                d.fine_turn = q.fine_code;
                d.fine_run  = 2'd3;
                if (q.fine_step == 3'd1) d.fine_track = 1'b1;
                else                   d.fine_step  = q.fine_step >> 1;
              end else if (q.fine_first && q.fine_seen && q.fine_run == 2'd2) begin
                d.fine_step = 3'd2;
                d.fine_run  = 2'd3;
              end else if (q.fine_first && q.fine_seen && q.fine_run != 2'd3) begin
                d.fine_run = q.fine_run + 2'd1;
              end
              fine_target  = fine_move(q.fine_code, decision, d.fine_step);
              d.fine_blank = 4'd2;

              // Tracking starts from the middle of the last two reversals.
              // After a DVFS load the first reversal at step 1 already
              // brackets the right code between the last two codes, and
              // tracking starts halfway between them. Where the entry was
              // loaded without a drift and its code is one of the two, the
              // entry's own code and fraction are taken instead.
              fine_middle = (fine_target < q.fine_code) ? fine_target : q.fine_code;
              fine_near   = q.drift_shift == 12'd0
                            && (q.fine_anchor == q.fine_code || q.fine_anchor == fine_target);
              fine_far    = ({1'b0, q.fine_code} > {1'b0, q.fine_anchor} + 11'd2
                             || {1'b0, q.fine_code} + 11'd2 < {1'b0, q.fine_anchor})
                            && ({1'b0, fine_target} > {1'b0, q.fine_anchor} + 11'd2
                                || {1'b0, fine_target} + 11'd2 < {1'b0, q.fine_anchor});
              if (d.fine_track) d.fine_first = 1'b0;

              // An early REF that pulls the ring only a few picoseconds a
              // window leaves a standing phase error, and the walk follows
              // that phase past the right code. A walk that has gone more
              // than two codes from the loaded code therefore realigns at its
              // first reversal, holding its code, and only the reversal of
              // its second walk brackets the right code.
              if (d.fine_track && q.fine_first && !q.fine_realigned && fine_far) begin
                walk_realign     = 1'b1;
                d.fine_realigned = 1'b1;
                d.fine_track     = 1'b0;
                d.fine_first     = 1'b1;
                fine_target      = q.fine_code;
              end else if (d.fine_track && q.fine_first && fine_near && !q.fine_realigned) begin
                fine_target     = q.fine_anchor;
                d.fine_fraction = q.anchor_fraction;
              end else if (d.fine_track && q.fine_first) begin
                fine_target     = fine_middle;
                d.fine_fraction = 3'd4;
              end else if (d.fine_track) begin
                fine_target = 10'(({1'b0, q.fine_turn} + {1'b0, q.fine_code} + 11'd1) >> 1);
              end
            end else begin
              d.fine_acc = decision ? q.fine_acc + 5'd1 : q.fine_acc - 5'd1;
              if (d.fine_acc == {1'b0, q.decimation} || d.fine_acc == -{1'b0, q.decimation}) begin
                d.fine_acc   = 5'd0;
                d.fine_blank = 4'd2;
                if (decision && q.fine_fraction != 3'd7)       d.fine_fraction = q.fine_fraction + 3'd1;
                else if (!decision && q.fine_fraction != 3'd0) d.fine_fraction = q.fine_fraction - 3'd1;
                else if (fine_target != fine_move(q.fine_code, decision, 3'd1)) begin
                  fine_target     = fine_move(q.fine_code, decision, 3'd1);
                  d.fine_fraction = decision ? 3'd0 : 3'd7;
                end
              end
            end
          end

          // Distortion loop
          if (q.dist_blank != 2'd0) d.dist_blank = q.dist_blank - 2'd1;
          if (window_used && q.tag_2 == TAG_DIST && q.dist_blank == 2'd0) begin
            if (!q.dist_track) begin
              d.dist_seen = 1'b1;
              d.dist_last = decision;
              if (q.dist_seen && decision != q.dist_last) d.dist_track = 1'b1;
              d.dist_code  = dist_move(q.dist_code, decision);
              d.dist_blank = 2'd2;
            end else begin
              d.dist_acc = decision ? q.dist_acc + 5'd1 : q.dist_acc - 5'd1;
              if (d.dist_acc == {1'b0, q.decimation} || d.dist_acc == -{1'b0, q.decimation}) begin
                d.dist_code  = dist_move(q.dist_code, decision);
                d.dist_acc   = 5'd0;
                d.dist_blank = 2'd2;
              end
            end
          end

          // Trim tracking
          // Calibrations test the trim and the trim plus one in turn, and the
          // trim moves only after four calls in a row to leave that pair. A
          // dithering trim would shift the frequency loop's target by about
          // half a fine step each time, and FINE would then walk two codes in
          // one direction, which takes longer than the lock window.
          if (window_used && (q.tag_2 == TAG_CAL_FREQ || q.tag_2 == TAG_PRB_FREQ
                              || q.tag_2 == TAG_CAL_DIST || q.tag_2 == TAG_PRB_DIST)) begin
            vote_probe = q.tag_2 == TAG_PRB_FREQ || q.tag_2 == TAG_PRB_DIST;
            vote_dist  = q.tag_2 == TAG_CAL_DIST || q.tag_2 == TAG_PRB_DIST;
            vote_move  = vote_probe ? !decision : decision;
            vote_shift = {vote_dist, vote_probe, 1'b0};
            vote_count = 2'(q.trim_votes >> vote_shift);
            if (!vote_move) begin
              d.trim_votes = q.trim_votes & ~(8'd3 << vote_shift);
            end else if (vote_count != TRIM_VOTES - 1) begin
              d.trim_votes = (q.trim_votes & ~(8'd3 << vote_shift)) | (8'(vote_count + 2'd1) << vote_shift);
            end else begin
              d.trim_votes = q.trim_votes & ~(8'hf << {vote_dist, 2'b00});
              if (vote_dist) d.trim_dist = trim_move(q.trim_dist, vote_probe, 7'd1);
              else           d.trim_freq = trim_move(q.trim_freq, vote_probe, 7'd1);
            end
          end

          // A frequency trim step moves the frequency loop's target by about
          // half a fine step, so FINE is moved by half a step with it. The
          // dither ripple alone would take longer than the lock window. The
          // next eight windows are blanked, which covers the two in flight
          // and the DAC's glitch on the code change.
          if (d.fine_track && d.trim_freq != q.trim_freq) d.fine_blank = 4'd8;
          if (d.fine_track && d.trim_freq > q.trim_freq) begin
            if (d.fine_fraction < 3'd4) d.fine_fraction = d.fine_fraction + 3'd4;
            else if (fine_target != 10'(FINE_MAX)) begin
              d.fine_fraction = d.fine_fraction - 3'd4;
              fine_target     = fine_target + 10'd1;
            end
          end else if (d.fine_track && d.trim_freq < q.trim_freq) begin
            if (d.fine_fraction >= 3'd4) d.fine_fraction = d.fine_fraction - 3'd4;
            else if (fine_target != 10'd0) begin
              d.fine_fraction = d.fine_fraction + 3'd4;
              fine_target     = fine_target - 10'd1;
            end
          end

          // Clamp, around the code held at realignment and following FINE
          // once it tracks, so slow drift reaches the band hop instead
          if ({1'b0, fine_target} >= {1'b0, q.fine_anchor} + 11'(FINE_CLAMP)
              || {1'b0, fine_target} + 11'(FINE_CLAMP) <= {1'b0, q.fine_anchor})
            enter_search = 1'b1;
          else
            d.fine_code = fine_target;
          if (d.fine_track) d.fine_anchor = d.fine_code;

          // Drift band hop
          // The spacing measured at start-up keeps the frequency within a
          // fraction of the window, so injection goes on. FINE acquires
          // again at step 2 after the DAC settles.
          if (q.fine_track && d.fine_code > 10'(HOP_HIGH) && q.band_code != 5'(BAND_MAX)) begin
            d.band_code         = q.band_code + 5'd1;
            d.fine_code         = (d.fine_code > q.spacing) ? d.fine_code - q.spacing : 10'd0;
            row_write           = 1'b1;
            row_band_n          = row_band + 5'd1;
            row_fine_n          = row_fine - {2'b00, q.spacing};
          end else if (q.fine_track && d.fine_code < 10'(HOP_LOW) && q.band_code != 5'd0) begin
            d.band_code         = q.band_code - 5'd1;
            d.fine_code         = ({1'b0, d.fine_code} + {1'b0, q.spacing} > 11'd1023) ? 10'(FINE_MAX)
                                  : d.fine_code + q.spacing;
            row_write           = 1'b1;
            row_band_n          = row_band - 5'd1;
            row_fine_n          = row_fine + {2'b00, q.spacing};
          end
          if (d.band_code != q.band_code) begin
            d.fine_anchor   = d.fine_code;
            d.fine_track    = 1'b0;
            d.fine_fraction = 3'd0;
            d.fine_step     = 3'd2;
            d.fine_seen     = 1'b0;
            d.fine_acc      = 5'd0;
            d.fine_blank    = 4'd8;
          end

          // Lock
          if (q.sign_blank != 4'd0) d.sign_blank = q.sign_blank - 4'd1;
          if (window_used) begin
            d.since_up   = (q.since_up   < 5'(LOCK_WINDOW)) ? q.since_up   + 5'd1 : q.since_up;
            d.since_down = (q.since_down < 5'(LOCK_WINDOW)) ? q.since_down + 5'd1 : q.since_down;
            d.clean      = (q.clean      < 5'(LOCK_WINDOW)) ? q.clean      + 5'd1 : q.clean;
            if (q.tag_2 == TAG_FREQ &&  decision && q.sign_blank == 4'd0) d.since_up   = 5'd0;
            if (q.tag_2 == TAG_FREQ && !decision && q.sign_blank == 4'd0) d.since_down = 5'd0;
          end
          if (window_missed) d.clean = 5'd0;
          // Acquisition overshoots at each reversal and takes both signs long
          // before FINE has settled, so LOCK counts signs from the start of
          // tracking only. The first 15 windows of tracking count for no sign
          // either, because the dither alone gives both signs while the
          // fraction is still far off.
          if (d.fine_track && !q.fine_track) begin
            d.since_up   = 5'(LOCK_WINDOW);
            d.since_down = 5'(LOCK_WINDOW);
            d.sign_blank = 4'd15;
          end

          // DVFS time-out into a search from the loaded band
          // Loops that track by the time-out are given as long again for LOCK,
          // because their code is already inside the capture range.
          if (q.relock_pending && ((q.wait_timer == 10'(RELOCK_CYCLES - 1) && !both_track)
                                 || q.wait_timer == 10'(2 * RELOCK_CYCLES - 1))) begin
            enter_search    = 1'b1;
            d.relock_search = 1'b1;
          end

          if (enter_search) begin
            d.phase          = SEARCH;
            d.tag_now        = TAG_NONE;
            d.gate           = 1'b1;
            d.en_dist        = 1'b0;
            d.fine_code      = 10'd512;
            d.fine_fraction  = 3'd0;
            d.fine_track     = 1'b0;
            d.dist_track     = 1'b0;
            d.search_index   = 3'd0;
            d.search_timer   = 11'd0;
            d.full_search    = 1'b1;
            d.band_moved     = 1'b0;
            d.relock_pending = 1'b0;
          end else if (walk_realign) begin
            d.phase    = REALIGN;
            d.tag_now  = TAG_NONE;
            d.align    = 1'b1;
            d.gate     = 1'b0;
            d.en_dist  = 1'b0;
            d.cal_wait = 2'd0;
          end else if (d.fine_track && d.dist_track) begin
            d.phase = TRACK;
          end else begin
            d.phase = ACQUIRE;
          end
        end
      endcase

      d.cal_fail = d.trim_freq == 7'd0 || d.trim_freq == 7'(TRIM_MAX)
                   || d.trim_dist == 7'd0 || d.trim_dist == 7'(TRIM_MAX)
                   || d.dist_code == 5'd0 || d.dist_code == 5'(DIST_MAX)
                   || (d.fine_code == 10'd0 && d.band_code == 5'd0)
                   || (d.fine_code == 10'(FINE_MAX) && d.band_code == 5'(BAND_MAX));

      d.lock = (d.phase == ACQUIRE || d.phase == TRACK) && d.fine_track && d.dist_track
               && !d.cal_fail && d.clean == 5'(LOCK_WINDOW)
               && d.since_up < 5'(LOCK_WINDOW) && d.since_down < 5'(LOCK_WINDOW);
      if (d.lock) d.relock_pending = 1'b0;

      // START-UP, ONE N AFTER ANOTHER
      // Each N is entered through a realignment, so the divider takes it
      // before the band search. Its entry is written once it locks, or after
      // a fixed wait with a sticky flag.
      if (q.filling && (q.phase == ACQUIRE || q.phase == TRACK)
          && (d.lock || q.wait_timer == 10'(VISIT_CYCLES))) begin
        if (!d.lock) d.visit_fail = 1'b1;
        row_write     = 1'b1;
        row_write_all = 1'b1;
        row_band_n    = d.band_code;
        row_fine_n    = {2'b00, d.fine_code};
        if (q.nsel == 4'd10) begin
          d.filling = 1'b0;
          d.ready   = 1'b1;
          d.go_home = 1'b1;
        end else begin
          d.nsel        = (q.nsel == 4'd11) ? 4'd5 : q.nsel + 4'd1;
          d.phase       = REALIGN;
          d.search_next = 1'b1;
          d.calibrated  = 1'b0;
          d.cal_rail    = 1'b0;
          d.cal_wait    = 2'd0;
          d.align       = 1'b1;
          d.gate        = 1'b0;
          d.en_dist     = 1'b0;
          d.tag_now     = TAG_NONE;
          d.fine_track  = 1'b0;
          d.dist_track  = 1'b0;
          d.lock        = 1'b0;
        end
      end

      // LOSS OF REFERENCE
      // The step is dropped, so no code or entry moves once the REF domain
      // sees LOR, and a DVFS load under way is kept for when it clears.
      if (lor_sync[1]) begin
        d                = q;
        d.tag_1          = q.tag_now;
        d.tag_2          = q.tag_1;
        d.load_held      = q.load_held || q.phase == LOAD;
        d.phase          = HOLD;
        d.gate           = 1'b1;
        d.align          = 1'b0;
        d.en_dist        = 1'b0;
        d.tag_now        = TAG_NONE;
        d.fine_track     = 1'b0;
        d.dist_track     = 1'b0;
        d.relock_pending = 1'b0;
        d.lock           = 1'b0;
        row_write        = 1'b0;
        row_write_all    = 1'b0;
      end

      // REGISTER WRITES
      if (REG_WE) begin
        case (REG_ADDR)
          ADDR_N: begin
            if (write_n < 4'd6 || write_n > 4'd12) d.error_range = 1'b1;
            else if (!q.ready || !(q.phase == ACQUIRE || q.phase == TRACK) || q.go_home || lor_sync[1])
              d.error_busy = 1'b1;
            else if (write_n != q.nsel + 4'd1) begin
              start_load = 1'b1;
              d.target   = write_n - 4'd1;
            end
          end
          ADDR_STATUS: begin
            if (REG_WDATA[4]) d.error_range   = 1'b0;
            if (REG_WDATA[5]) d.error_busy    = 1'b0;
            if (REG_WDATA[6]) d.relock_search = 1'b0;
            if (REG_WDATA[7]) d.visit_fail    = 1'b0;
          end
          ADDR_GATING:     d.gating = REG_WDATA[3:0];
          ADDR_DECIMATION: d.decimation = (REG_WDATA[3:0] < 4'd2) ? 4'd2
                                          : (REG_WDATA[3:0] > 4'd8) ? 4'd8 : REG_WDATA[3:0];
          ADDR_TABLE_N: begin
            if (write_n < 4'd6 || write_n > 4'd12) d.error_range = 1'b1;
            else d.table_n = write_n;
          end
          default: ;
        endcase
      end

      // The start-up returns to N = 12 through the DVFS load
      if (q.go_home && (q.phase == ACQUIRE || q.phase == TRACK) && !lor_sync[1]) begin
        d.go_home  = 1'b0;
        start_load = 1'b1;
        d.target   = 4'd11;
      end

      // DVFS
      if (start_load) begin
        drift_codes       = $signed({4'd0, q.fine_code}) - $signed({{2{row_fine[11]}}, row_fine});
        d.drift_negative  = drift_codes < 0;
        d.drift_magnitude = (drift_codes > 14'sd4095 || drift_codes < -14'sd4095) ? 12'd4095
                            : (drift_codes < 0) ? 12'(-drift_codes) : 12'(drift_codes);
        d.phase          = LOAD;
        d.band_from      = q.band_code;
        d.load_step      = 2'd0;
        d.search_timer   = 11'd0;
        d.arith_acc      = 21'd0;
        d.arith_count    = 5'd0;
        d.gate           = 1'b1;
        d.align          = 1'b0;
        d.en_dist        = 1'b0;
        d.tag_now        = TAG_NONE;
        d.fine_track     = 1'b0;
        d.dist_track     = 1'b0;
        d.relock_pending = 1'b0;
        d.lock           = 1'b0;
      end

      // Tracking dither
      // In tracking FINE spends fine_fraction of every eight cycles one step
      // up, and one cycle in four more steps one up and then one down. The
      // DAC passes all but its slow tail of each step within a nanosecond,
      // so the dither moves the ring by nearly a whole step and the
      // frequency decisions take both signs well within the lock window
      // even where the right code falls close to a whole step.
      d.fine_out = d.fine_code;
      if (d.fine_track) begin
        if (3'(d.slot) < d.fine_fraction && d.fine_out != 10'(FINE_MAX)) d.fine_out = d.fine_out + 10'd1;
        if (3'(d.slot) >> 1 == 3'd0 && d.fine_out != 10'(FINE_MAX))      d.fine_out = d.fine_out + 10'd1;
        if (3'(d.slot) >> 1 == 3'd2 && d.fine_out != 10'd0)              d.fine_out = d.fine_out - 10'd1;
      end

      d.trim_out = d.en_dist ? d.trim_dist : d.trim_freq;
      if (cal_slot && turn_probe) d.trim_out = trim_move(d.trim_out, 1'b1, 7'd1);

      q <= d;
      for (int index = 0; index < 7; index++)
        if (row == 3'(index)) begin
          if (row_write) begin
            table_band[index] <= row_band_n;
            table_fine[index] <= row_fine_n;
          end
          if (row_write_all) begin
            table_dist[index]      <= d.dist_code;
            table_trim_freq[index] <= d.trim_freq;
            table_trim_dist[index] <= d.trim_dist;
            table_step[index]      <= q.fine_step_count;
            table_spacing[index]   <= q.spacing;
            table_fraction[index]  <= d.fine_fraction;
          end
        end
    end
  end

  // REGISTER READ

  logic [2:0]  read_entry;
  logic [11:0] read_fine;

  assign read_entry = 3'(q.table_n - 4'd6);
  assign read_fine  = table_fine[read_entry];

  always @*
    case (REG_ADDR)
      ADDR_N:             REG_RDATA = {12'd0, q.nsel + 4'd1};
      ADDR_STATUS:        REG_RDATA = {q.phase, 3'd0, q.cal_rail, q.visit_fail, q.relock_search, q.error_busy,
                                       q.error_range, q.cal_fail, lor_out, q.ready, LOCK};
      ADDR_BAND_FINE:     REG_RDATA = {1'b0, q.band_code, q.fine_code};
      ADDR_DIST_TRIM:     REG_RDATA = {1'b0, q.trim_freq, 3'd0, q.dist_code};
      ADDR_TRIM_DIST:     REG_RDATA = {9'd0, q.trim_dist};
      ADDR_GATING:        REG_RDATA = {12'd0, q.gating};
      ADDR_DECIMATION:    REG_RDATA = {12'd0, q.decimation};
      ADDR_TABLE_N:       REG_RDATA = {12'd0, q.table_n};
      ADDR_TABLE_FINE:    REG_RDATA = {{4{read_fine[11]}}, read_fine};
      ADDR_TABLE_BAND:    REG_RDATA = {3'd0, table_band[read_entry], 3'd0, table_dist[read_entry]};
      ADDR_TABLE_TRIM:    REG_RDATA = {1'b0, table_trim_freq[read_entry], 1'b0, table_trim_dist[read_entry]};
      ADDR_TABLE_STEP:    REG_RDATA = {8'd0, table_step[read_entry]};
      ADDR_TABLE_SPACING: REG_RDATA = {6'd0, table_spacing[read_entry]};
      default:            REG_RDATA = 16'd0;
    endcase

  // OUTPUTS

  assign BAND          = q.band_code;
  assign NSEL          = q.nsel;
  assign FINE          = q.fine_out;
  assign DIST          = q.dist_code;
  assign TRIM          = q.trim_out;
  assign EN_DIST       = q.en_dist;
  assign GATE          = q.gate;
  assign ALIGN         = q.align;
  assign LOCK          = q.lock && !lor_out;   // the REF-domain flop holds while REF is gone
  assign READY         = q.ready;
  assign LOR           = lor_out;
  assign CAL_FAIL      = q.cal_fail;
  assign N_ERROR       = q.error_range || q.error_busy;
  assign RELOCK_SEARCH = q.relock_search;
  assign STATE         = q.phase;

endmodule
