`timescale 1ns/1ps

// Behavioural ring, EIL and ESED closed around one reatick_loop
module loop_case #(
  parameter string NAME            = "case",
  parameter int    N               = 12,
  parameter real   FINE_RIGHT      = 523.3,
  parameter int    FINE_OFFSET     = 16,
  parameter real   DIST_RIGHT      = 16.4,
  parameter real   TRIM_FREQ_RIGHT = 40.3,
  parameter real   TRIM_DIST_RIGHT = 85.7,
  parameter bit    CAL_REACHABLE   = 1,
  parameter bit    FIXED_SIGNS     = 0,   // DEC 1 in frequency and gated windows, 0 in distortion
  parameter int    MISS_AT         = 0,   // window with a forced MISS, 0 for none
  parameter int    RESET_AT        = 0,   // cycle of a second reset, 0 for none
  parameter real   NOISE_FS        = 0.0, // rms comparison noise
  parameter int    SEED            = 1
) (
  input  logic REF,
  input  logic RST_N,
  input  int   cycles,
  output int   passed,
  output int   failed
);

  localparam real T_REF      = 20.0;
  localparam real FINE_GAIN  = 110e-6;    // period change a fine code
  localparam real DIST_STEP  = 0.002;     // ns
  localparam real TRIM_STEP  = 0.0012;    // ns
  localparam int  FINE_START = $rtoi(FINE_RIGHT + 0.5) + FINE_OFFSET;
  localparam int  SETTLED    = 1000;      // last cycles checked for settling

  // DUT

  logic       rst_n;
  logic       dec;
  logic       miss;
  logic [4:0] band;
  logic [9:0] fine_code;
  logic [4:0] dist_code;
  logic [6:0] trim;
  logic       en_dist;
  logic       gate;
  logic       align;
  logic [3:0] nsel;
  logic       lock;
  logic [3:0] state;

  reatick_loop #(
    .FINE0(FINE_START),
    .NSEL0(N - 1)
  ) dut (
    .REF(REF), .RST_N(rst_n), .DEC(dec), .MISS(miss),
    .BAND(band), .FINE(fine_code), .DIST(dist_code), .TRIM(trim), .EN_DIST(en_dist),
    .GATE(gate), .ALIGN(align), .NSEL(nsel), .LOCK(lock), .STATE(state)
  );

  // RING MODEL

  int   cycle = 0;
  int   seed = SEED;
  bit   aligned = 0;
  real  offset_ns = 7.3;      // window start after REF rising while free
  logic second_reset = 0;

  assign rst_n = RST_N && !second_reset;

  initial begin
    dec  = 1'b0;
    miss = 1'b0;
  end

  function automatic real ring_period(input int code);
    return T_REF / N * (1.0 - FINE_GAIN * (code - FINE_RIGHT));
  endfunction

  task automatic window(input real start, input bit injected, input bit missed);
    real period;
    real interval;
    real delay;
    bit  decision;

    #(start);
    period = ring_period(fine_code);
    if (!injected)    interval = period;
    else if (en_dist) interval = period - DIST_STEP * (DIST_RIGHT - dist_code);
    else              interval = T_REF - (N - 1) * period;
    delay = period + TRIM_STEP * (trim - (en_dist ? TRIM_DIST_RIGHT : TRIM_FREQ_RIGHT));
    decision = interval < delay + $dist_normal(seed, 0, $rtoi(NOISE_FS)) * 1e-6;
    if (FIXED_SIGNS) decision = !injected || !en_dist;

    // Window closes, then E1D clocks the sense amplifier
    #(0.7 * period + 0.3) miss = missed;
    #(0.7 * period) dec = decision;
  endtask

  always @(posedge REF) begin
    bit  injected;
    bit  meets;
    real period;

    cycle++;
    period   = ring_period(fine_code);
    injected = 0;
    if (align || (aligned && !gate)) begin
      aligned   = 1;
      injected  = 1;
      offset_ns = 0.0;
    end else begin
      offset_ns = offset_ns + N * period - T_REF;
      if (offset_ns < -T_REF / 2) offset_ns = offset_ns + T_REF;
      if (offset_ns >= T_REF / 2) offset_ns = offset_ns - T_REF;
      meets   = offset_ns > -0.4 * period && offset_ns < 0.4 * period;
      aligned = meets;
      if (meets && !gate) begin
        injected  = 1;
        offset_ns = 0.0;
      end
    end
    meets = injected || aligned;
    fork
      window(offset_ns > 0.0 ? offset_ns : 0.0, injected, !meets || cycle == MISS_AT);
    join_none
  end

  // Second reset, asserted between REF edges
  always @(posedge REF)
    if (RESET_AT != 0 && cycle == RESET_AT) begin
      #3.1 second_reset = 1;
      #0.5 check(fine_code == FINE_START && dist_code == 12 && gate && !lock && state == 4'd0,
                 "presets asserted asynchronously by reset");
      #40  second_reset = 0;
      aligned = 0;
      offset_ns = 11.9;
    end

  // CHECKS

  int   unknown = 0;
  int   lock_rise = 0;
  int   lock_falls = 0;
  int   track_at = 0;
  int   fine_min = 1023, fine_max = 0;
  int   dist_min = 23, dist_max = 0;
  int   trim_freq_min = 127, trim_freq_max = 0;
  int   trim_dist_min = 127, trim_dist_max = 0;
  int   cal_freq = -1, cal_dist = -1;
  bit   cal_rail = 0;
  int   wrong_way = 0;
  int   big_step = 0;
  int   miss_seen = 0;
  bit   run_seen = 0;
  logic lock_prev = 0;
  logic [9:0] fine_prev;
  logic [4:0] dist_prev;
  logic [6:0] trim_freq_prev, trim_dist_prev;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", NAME, what);
    end
  endtask

  initial begin
    passed = 0;
    failed = 0;
  end

  // Sampled after the falling edge has settled
  always @(negedge REF) #1 begin
    if (^{band, fine_code, dist_code, trim, en_dist, gate, align, nsel, lock, state} === 1'bx)
      unknown++;

    if (lock && !lock_prev && lock_rise == 0) lock_rise = cycle;
    if (!lock && lock_prev) lock_falls++;
    if (state[2:0] == 3'd4 && track_at == 0) track_at = cycle;
    if (state[2:0] == 3'd2 && cal_freq < 0) begin
      cal_freq = dut.trim_freq;
      cal_dist = dut.trim_dist;
      cal_rail = state[3];
    end

    if (run_seen && state[2:0] >= 3'd3) begin
      if (fine_code < fine_prev || dist_code > dist_prev || dut.trim_freq > trim_freq_prev
          || dut.trim_dist > trim_dist_prev)
        wrong_way++;
      if (fine_code > fine_prev + 8 || fine_prev > fine_code + 8 || dist_code > dist_prev + 4
          || dist_prev > dist_code + 4)
        big_step++;
    end
    run_seen = state[2:0] >= 3'd3;

    if (cycle > cycles - SETTLED) begin
      if (fine_code < fine_min) fine_min = fine_code;
      if (fine_code > fine_max) fine_max = fine_code;
      if (dist_code < dist_min) dist_min = dist_code;
      if (dist_code > dist_max) dist_max = dist_code;
      if (dut.trim_freq < trim_freq_min) trim_freq_min = dut.trim_freq;
      if (dut.trim_freq > trim_freq_max) trim_freq_max = dut.trim_freq;
      if (dut.trim_dist < trim_dist_min) trim_dist_min = dut.trim_dist;
      if (dut.trim_dist > trim_dist_max) trim_dist_max = dut.trim_dist;
    end

    // LOCK must fall at the second falling edge after the missing window
    if (MISS_AT != 0 && cycle == MISS_AT + 1 && lock) miss_seen++;
    if (MISS_AT != 0 && cycle == MISS_AT + 2 && !lock) miss_seen++;

    lock_prev      = lock;
    fine_prev      = fine_code;
    dist_prev      = dist_code;
    trim_freq_prev = dut.trim_freq;
    trim_dist_prev = dut.trim_dist;
  end

  task automatic report();
    int fine_right;
    int dist_right;
    int falls_expected;

    fine_right     = $rtoi(FINE_RIGHT + 0.5);
    dist_right     = $rtoi(DIST_RIGHT + 0.5);
    falls_expected = (MISS_AT != 0) + (RESET_AT != 0);

    check(unknown == 0, $sformatf("%0d samples with an unknown output", unknown));
    check(nsel == N - 1, "NSEL preset");

    if (FIXED_SIGNS) begin
      check(cal_freq == 0 && cal_dist == 0 && cal_rail, "calibration walks both trims to 0");
      check(wrong_way == 0, $sformatf("%0d code steps against the decision's mode", wrong_way));
      check(fine_code == 1023 && dist_code == 0, "FINE and DIST saturate without wrapping");
      check(lock == 0 && lock_rise == 0, "no LOCK with one-sided decisions");
    end else if (!CAL_REACHABLE) begin
      check(cal_freq == 127 && cal_rail, $sformatf("unreachable trim ends at 127 (got %0d)",
            cal_freq));
      check(cal_dist >= TRIM_DIST_RIGHT - 1 && cal_dist <= TRIM_DIST_RIGHT + 1,
            "distortion trim still converges");
      check(trim_freq_min == 127, "frequency trim holds at its end in tracking");
      check(big_step == 0, "no code jump in the run");
    end else begin
      check(cal_freq >= TRIM_FREQ_RIGHT - 1 && cal_freq <= TRIM_FREQ_RIGHT + 1 && !cal_rail,
            $sformatf("frequency trim converges (got %0d)", cal_freq));
      check(cal_dist >= TRIM_DIST_RIGHT - 1 && cal_dist <= TRIM_DIST_RIGHT + 1,
            $sformatf("distortion trim converges (got %0d)", cal_dist));
      check(fine_min >= fine_right - 2 && fine_max <= fine_right + 2,
            $sformatf("FINE settles at %0d +-2 (%0d to %0d)", fine_right, fine_min, fine_max));
      check(dist_min >= dist_right - 2 && dist_max <= dist_right + 2,
            $sformatf("DIST settles at %0d +-2 (%0d to %0d)", dist_right, dist_min, dist_max));
      check(trim_freq_min >= TRIM_FREQ_RIGHT - 2 && trim_freq_max <= TRIM_FREQ_RIGHT + 2
            && trim_dist_min >= TRIM_DIST_RIGHT - 2 && trim_dist_max <= TRIM_DIST_RIGHT + 2,
            "trims stay calibrated in tracking");
      check(track_at != 0, "both loops reach tracking");
      check(lock_rise != 0 && lock, "LOCK rises and is high at the end");
      if (NOISE_FS == 0.0)
        check(lock_falls == falls_expected,
              $sformatf("LOCK fell %0d times, %0d expected", lock_falls, falls_expected));
      check(big_step == 0, "no code jump in the run");
      if (MISS_AT != 0) check(miss_seen == 2, "LOCK falls at once on a missed window");
    end

    $display("%s: trims %0d/%0d, LOCK at %0d and fell %0d times, tracking at %0d, FINE %0d..%0d (right %.1f), DIST %0d..%0d (right %.1f)",
             NAME, cal_freq, cal_dist, lock_rise, lock_falls, track_at, fine_min, fine_max,
             FINE_RIGHT, dist_min, dist_max, DIST_RIGHT);
  endtask

endmodule


module tb_reatick_loop;

  localparam int CYCLES = 3000;

  logic REF = 1'b0;
  logic RST_N = 1'b1;
  int   passed [7];
  int   failed [7];
  int   passed_all = 0;
  int   failed_all = 0;

  always #10 REF = !REF;

  initial begin
    #1.3 RST_N = 1'b0;
    #95  RST_N = 1'b1;
  end

  // CASES

  loop_case #(.NAME("n12_fast"), .N(12), .FINE_RIGHT(523.3), .FINE_OFFSET(16),
              .MISS_AT(2200), .SEED(11))
    case_n12_fast (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[0]), .failed(failed[0]));

  loop_case #(.NAME("n12_slow"), .N(12), .FINE_RIGHT(611.8), .FINE_OFFSET(-16),
              .DIST_RIGHT(8.6), .TRIM_FREQ_RIGHT(90.5), .TRIM_DIST_RIGHT(22.2), .SEED(12))
    case_n12_slow (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[1]), .failed(failed[1]));

  loop_case #(.NAME("n6_fast"), .N(6), .FINE_RIGHT(402.5), .FINE_OFFSET(16),
              .DIST_RIGHT(12.0), .TRIM_FREQ_RIGHT(63.9), .TRIM_DIST_RIGHT(64.4), .SEED(13))
    case_n6_fast (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[2]), .failed(failed[2]));

  loop_case #(.NAME("n9_reset"), .N(9), .FINE_RIGHT(477.1), .FINE_OFFSET(-16),
              .DIST_RIGHT(19.3), .RESET_AT(900), .SEED(14))
    case_n9_reset (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[3]), .failed(failed[3]));

  loop_case #(.NAME("cal_unreachable"), .N(12), .TRIM_FREQ_RIGHT(150.0), .CAL_REACHABLE(0),
              .SEED(15))
    case_cal_unreachable (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[4]), .failed(failed[4]));

  loop_case #(.NAME("fixed_signs"), .N(12), .FIXED_SIGNS(1), .SEED(16))
    case_fixed_signs (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[5]), .failed(failed[5]));

  // With comparator noise LOCK drops now and then, so this case checks
  // settling only and reports the drops.
  loop_case #(.NAME("n12_noisy"), .N(12), .FINE_RIGHT(557.6), .FINE_OFFSET(16),
              .DIST_RIGHT(6.2), .TRIM_FREQ_RIGHT(33.5), .TRIM_DIST_RIGHT(70.1),
              .NOISE_FS(300.0), .SEED(17))
    case_n12_noisy (.REF(REF), .RST_N(RST_N), .cycles(CYCLES), .passed(passed[6]), .failed(failed[6]));

  // SUMMARY

  initial begin
    #(CYCLES * 20.0 + 5.0);
    case_n12_fast.report();
    case_n12_slow.report();
    case_n6_fast.report();
    case_n9_reset.report();
    case_cal_unreachable.report();
    case_fixed_signs.report();
    case_n12_noisy.report();
    foreach (passed[i]) begin
      passed_all += passed[i];
      failed_all += failed[i];
    end
    $display("%0d passed, %0d failed", passed_all, failed_all);
    $finish_and_return(failed_all != 0);
  end

endmodule
