`timescale 1ns/1ps

// One smoke case: reatick_loop preloaded at one N in the behavioural plant of the logic bench.
module loop_case #(
  parameter string NAME            = "case",
  parameter int    N               = 12,
  parameter int    BAND            = 26,
  parameter real   FINE_RIGHT      = 523.3,
  parameter int    FINE_OFFSET     = 16,
  parameter real   DIST_RIGHT      = 16.4,
  parameter real   TRIM_FREQ_RIGHT = 40.3,
  parameter real   TRIM_DIST_RIGHT = 85.7,
  parameter bit    CALIBRATE       = 1,   // 0: codes preset, trims at their right codes
  parameter bit    CAL_REACHABLE   = 1,
  parameter bit    FINE_REACHABLE  = 1,
  parameter bit    FIXED_SIGNS     = 0,   // DEC 1 in frequency and gated windows, 0 in distortion
  parameter bit    EXPECT_SEARCH   = 0,   // a count search must follow the first acquisition
  parameter int    MISS_AT         = 0,   // window whose REF edge is lost, 0 for none
  parameter int    RESET_AT        = 0,   // REF cycle of a second reset, 0 for none
  parameter real   NOISE_PS        = 0.0, // rms comparison noise
  parameter int    SEED            = 1
) (
  input  logic RST_N,
  input  int   cycles,
  output int   passed,
  output int   failed
);

  localparam int  FINE_START = $rtoi(FINE_RIGHT + 0.5) + FINE_OFFSET;
  localparam int  TRIM_FREQ_START = CALIBRATE ? 64 : $rtoi(TRIM_FREQ_RIGHT + 0.5);
  localparam int  TRIM_DIST_START = CALIBRATE ? 64 : $rtoi(TRIM_DIST_RIGHT + 0.5);
  localparam int  SETTLED    = 1000;      // last cycles checked for settling

  // DUT

  logic       REF;
  logic       rst_n;
  logic       dec;
  logic       miss;
  logic       win;
  logic       clk_ring;
  logic       timeout;
  logic [4:0] band;
  logic [9:0] fine_code;
  logic [4:0] dist_code;
  logic [6:0] trim;
  logic       en_dist;
  logic       gate;
  logic       align;
  logic [3:0] nsel;
  logic       lock;
  logic       cal_fail;
  logic [3:0] state;

  // CLK_RING stays low, so the watchdog is off and a lost edge leads to
  // misses and a count search instead of LOR.
  reatick_loop #(
    .BAND0(BAND),
    .FINE0(FINE_START),
    .TRIM_FREQ0(TRIM_FREQ_START),
    .TRIM_DIST0(TRIM_DIST_START),
    .NSEL0(N - 1),
    .CALIBRATE(CALIBRATE),
    .START(1)
  ) dut (
    .REF(REF), .RST_N(rst_n), .DEC(dec), .MISS(miss), .WIN(win), .CLK_RING(1'b0),
    .TIMEOUT(timeout), .REG_ADDR(4'd0), .REG_WDATA(16'd0), .REG_WE(1'b0), .REG_RDATA(),
    .BAND(band), .FINE(fine_code), .DIST(dist_code), .TRIM(trim), .EN_DIST(en_dist),
    .GATE(gate), .ALIGN(align), .NSEL(nsel), .LOCK(lock), .READY(), .LOR(), .CAL_FAIL(cal_fail),
    .N_ERROR(), .RELOCK_SEARCH(), .STATE(state)
  );

  // PLANT
  // The ring error puts the right code of this band at FINE_RIGHT, and the
  // right DIST and trims at N are moved to the plant's N = 12 values.
  real frequency_error = 0.0;

  loop_plant #(.START(1), .N0(N), .BAND0(BAND), .FINE0(FINE_START)) plant (
    .band(band), .fine_code(fine_code), .dist_code(dist_code), .trim(trim), .en_dist(en_dist),
    .gate(gate), .align(align), .lor(1'b0), .nsel(nsel), .finished(1'b0), .ref_phase(10.0),
    .frequency_error(frequency_error), .dist_at_12(DIST_RIGHT + 0.9 * (12 - N)),
    .trim_freq_at_12(TRIM_FREQ_RIGHT - 2.1 * (12 - N)), .trim_dist_at_12(TRIM_DIST_RIGHT + 1.7 * (12 - N)),
    .lost_window(MISS_AT), .fixed_signs(FIXED_SIGNS), .noise_ps(NOISE_PS), .seed(SEED),
    .REF(REF), .dec(dec), .miss(miss), .win(win), .clk_ring(clk_ring), .timeout(timeout)
  );

  initial frequency_error = N * 50e6 / (plant.band_frequency(BAND) + plant.FINE_HZ * (FINE_RIGHT - 512)) - 1.0;

  // Second reset, asserted between REF edges
  int   cycle = 0;             // REF falling edges
  logic second_reset = 0;

  assign rst_n = RST_N && !second_reset;

  always @(posedge REF)
    if (RESET_AT != 0 && cycle == RESET_AT) begin
      #3.1 second_reset = 1;
      #0.5 check(fine_code == FINE_START && dist_code == 12 && gate && !lock && !cal_fail
                 && state == 4'd5, "presets asserted asynchronously by reset");
      #40  second_reset = 0;
    end

  // CHECKS

  int   unknown = 0;
  int   lock_rise = 0;
  int   lock_falls = 0;
  int   lock_held = 0;         // settled cycles with LOCK high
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
  int   searches = 0;          // count searches entered from acquisition or tracking
  int   clamp_breaks = 0;
  int   moved_on_miss = 0;
  int   lock_after_miss = 0;
  int   lock_with_fail = 0;
  int   last_miss = -100;
  int   miss_fall = -100;      // REF falls before the lost window's MISS
  bit   missed_prev = 0;       // the loop's own flag for the decision of the next fall
  bit   realigned_prev = 0;    // the next fall takes the decision of the window after a miss
  int   moved_on_realign = 0;
  int   anchor = -1;
  bit   running_prev = 0;
  logic lock_prev = 0;
  logic [3:0] state_prev = 0;
  logic [9:0] fine_prev;
  logic [9:0] fine_base_prev;          // FINE without the tracking dither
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

  always @(posedge miss) if (MISS_AT != 0 && plant.windows == MISS_AT) miss_fall = cycle;

  // Sampled after the falling edge has settled
  always @(negedge REF) #1 begin
    bit running;

    cycle++;
    running = state == 4'd3 || state == 4'd4;

    if (^{band, fine_code, dist_code, trim, en_dist, gate, align, nsel, lock, cal_fail, state}
        === 1'bx)
      unknown++;

    if (lock && !lock_prev && lock_rise == 0) lock_rise = cycle;
    if (!lock && lock_prev) lock_falls++;
    if (state == 4'd4 && track_at == 0) track_at = cycle;
    if (state == 4'd2 && cal_freq < 0) begin
      cal_freq = dut.q.trim_freq;
      cal_dist = dut.q.trim_dist;
      cal_rail = dut.q.cal_rail;
    end
    if (state == 4'd5 && (state_prev == 4'd3 || state_prev == 4'd4)
        && !(RESET_AT != 0 && cycle >= RESET_AT && cycle <= RESET_AT + 4))
      searches++;
    if (running && state_prev == 4'd2) anchor = fine_code;

    if (running_prev && running) begin
      if (fine_code < fine_prev || dist_code > dist_prev || dut.q.trim_freq > trim_freq_prev
          || dut.q.trim_dist > trim_dist_prev)
        wrong_way++;
      if (fine_code > fine_prev + 8 || fine_prev > fine_code + 8 || dist_code > dist_prev + 4
          || dist_prev > dist_code + 4)
        big_step++;
    end
    if (running && (fine_code >= anchor + 32 || fine_code <= anchor - 32)) clamp_breaks++;

    // The decision of window k is used at falling edge k+2
    if (running_prev && missed_prev) begin
      last_miss = cycle - 2;
      if (state != 4'd5 && (dut.q.fine_code != fine_base_prev || dist_code != dist_prev
          || dut.q.trim_freq != trim_freq_prev || dut.q.trim_dist != trim_dist_prev))
        moved_on_miss++;
    end
    // The EIL realigns the ring in the window after a miss, and that decision is dropped too
    if (running_prev && realigned_prev && state != 4'd5
        && (dut.q.fine_code != fine_base_prev || dist_code != dist_prev))
      moved_on_realign++;
    if (lock && cycle - last_miss < 18) lock_after_miss++;
    if (lock && cal_fail) lock_with_fail++;

    if (cycle > cycles - SETTLED) begin
      if (fine_code < fine_min) fine_min = fine_code;
      if (fine_code > fine_max) fine_max = fine_code;
      if (dist_code < dist_min) dist_min = dist_code;
      if (dist_code > dist_max) dist_max = dist_code;
      if (dut.q.trim_freq < trim_freq_min) trim_freq_min = dut.q.trim_freq;
      if (dut.q.trim_freq > trim_freq_max) trim_freq_max = dut.q.trim_freq;
      if (dut.q.trim_dist < trim_dist_min) trim_dist_min = dut.q.trim_dist;
      if (dut.q.trim_dist > trim_dist_max) trim_dist_max = dut.q.trim_dist;
      if (lock) lock_held++;
    end

    // LOCK must fall at the second falling edge after the missing window
    if (MISS_AT != 0 && cycle == miss_fall + 2 && lock) miss_seen++;
    if (MISS_AT != 0 && cycle == miss_fall + 3 && !lock) miss_seen++;

    running_prev   = running;
    state_prev     = state;
    lock_prev      = lock;
    fine_prev      = fine_code;
    fine_base_prev = dut.q.fine_code;
    dist_prev      = dist_code;
    trim_freq_prev = dut.q.trim_freq;
    trim_dist_prev = dut.q.trim_dist;
    realigned_prev = missed_prev && !dut.missed && (dut.q.tag_2 == 3'd1 || dut.q.tag_2 == 3'd2);
    missed_prev    = dut.missed && dut.q.tag_2 != 3'd0;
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
    check(moved_on_miss == 0, $sformatf("%0d missed windows moved a code", moved_on_miss));
    check(moved_on_realign == 0, $sformatf("%0d windows realigned after a miss moved a code", moved_on_realign));
    check(clamp_breaks == 0, $sformatf("FINE left the clamp %0d times", clamp_breaks));
    check(lock_after_miss == 0 && lock_with_fail == 0,
          $sformatf("LOCK high within 16 windows of a miss %0d times, with CAL_FAIL %0d times",
                    lock_after_miss, lock_with_fail));

    if (FIXED_SIGNS) begin
      check(cal_freq == 0 && cal_dist == 0 && cal_rail, "calibration walks both trims to 0");
      check(wrong_way == 0, $sformatf("%0d code steps against the decision's mode", wrong_way));
      check(dist_code == 0, "DIST saturates at 0 without wrapping");
      check(searches >= 1, "FINE reaches its clamp and re-enters the count search");
      check(cal_fail, "CAL_FAIL high with the trims at their rail");
      check(lock == 0 && lock_rise == 0, "no LOCK with one-sided decisions");
    end else if (!FINE_REACHABLE) begin
      check(fine_code == 1023 && cal_fail && !lock,
            $sformatf("FINE ends at its rail (%0d) with BAND at its end, CAL_FAIL high, LOCK low",
                      fine_code));
      check(lock_rise == 0, "LOCK never rises");
    end else if (!CAL_REACHABLE) begin
      check(cal_freq == 127 && cal_rail, $sformatf("unreachable trim ends at 127 (got %0d)",
            cal_freq));
      check(cal_dist >= TRIM_DIST_RIGHT - 1 && cal_dist <= TRIM_DIST_RIGHT + 1,
            "distortion trim still converges");
      check(trim_freq_min == 127, "frequency trim holds at its end in tracking");
      check(big_step == 0, "no code jump in the run");
      check(cal_fail && !lock, "CAL_FAIL high and LOCK low at the end");
    end else begin
      if (CALIBRATE) begin
        check(cal_freq >= TRIM_FREQ_RIGHT - 1 && cal_freq <= TRIM_FREQ_RIGHT + 1 && !cal_rail,
              $sformatf("frequency trim converges (got %0d)", cal_freq));
        check(cal_dist >= TRIM_DIST_RIGHT - 1 && cal_dist <= TRIM_DIST_RIGHT + 1,
              $sformatf("distortion trim converges (got %0d)", cal_dist));
      end
      check(fine_min >= fine_right - 2 && fine_max <= fine_right + 2,
            $sformatf("FINE settles at %0d +-2 (%0d to %0d)", fine_right, fine_min, fine_max));
      check(dist_min >= dist_right - 2 && dist_max <= dist_right + 2,
            $sformatf("DIST settles at %0d +-2 (%0d to %0d)", dist_right, dist_min, dist_max));
      check(trim_freq_min >= TRIM_FREQ_RIGHT - 2 && trim_freq_max <= TRIM_FREQ_RIGHT + 2
            && trim_dist_min >= TRIM_DIST_RIGHT - 2 && trim_dist_max <= TRIM_DIST_RIGHT + 2,
            "trims stay calibrated in tracking");
      check(track_at != 0, "both loops reach tracking");
      check(lock_rise != 0 && lock && !cal_fail, "LOCK rises and is high at the end, CAL_FAIL low");
      if (NOISE_PS == 0.0)
        check(lock_falls == falls_expected,
              $sformatf("LOCK fell %0d times, %0d expected", lock_falls, falls_expected));
      check(big_step == 0, "no code jump in the run");
      if (MISS_AT != 0) check(miss_seen == 2, "LOCK falls at once on a missed window");
      if (EXPECT_SEARCH) check(searches >= 1, "acquisition re-enters the count search");
      else if (MISS_AT == 0) check(searches == 0, $sformatf("%0d count searches", searches));
    end

    $display("%s: trims %0d/%0d, LOCK at %0d, fell %0d times, high %0d of the last %0d cycles, tracking at %0d, %0d searches, FINE %0d..%0d (right %.1f), DIST %0d..%0d (right %.1f)",
             NAME, cal_freq, cal_dist, lock_rise, lock_falls, lock_held, SETTLED, track_at, searches, fine_min,
             fine_max, FINE_RIGHT, dist_min, dist_max, DIST_RIGHT);
  endtask

endmodule


module tb_reatick_loop;

  localparam int CYCLES = 9000;
  localparam int CASES = 13;

  logic RST_N = 1'b1;
  int   passed [CASES];
  int   failed [CASES];
  int   passed_all = 0;
  int   failed_all = 0;

  initial begin
    #1.3 RST_N = 1'b0;
    #95  RST_N = 1'b1;
  end

  // CASES

  loop_case #(.NAME("n12_fast"), .N(12), .FINE_RIGHT(523.3), .FINE_OFFSET(16),
              .MISS_AT(4000), .SEED(11))
    case_n12_fast (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[0]), .failed(failed[0]));

  loop_case #(.NAME("n12_slow"), .N(12), .FINE_RIGHT(611.8), .FINE_OFFSET(-16),
              .DIST_RIGHT(8.6), .TRIM_FREQ_RIGHT(90.5), .TRIM_DIST_RIGHT(22.2), .SEED(12))
    case_n12_slow (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[1]), .failed(failed[1]));

  loop_case #(.NAME("n6_fast"), .N(6), .BAND(11), .FINE_RIGHT(402.5), .FINE_OFFSET(16),
              .DIST_RIGHT(12.0), .TRIM_FREQ_RIGHT(63.9), .TRIM_DIST_RIGHT(64.4), .SEED(13))
    case_n6_fast (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[2]), .failed(failed[2]));

  loop_case #(.NAME("n9_reset"), .N(9), .BAND(20), .FINE_RIGHT(477.1), .FINE_OFFSET(-16),
              .DIST_RIGHT(19.3), .RESET_AT(4000), .SEED(14))
    case_n9_reset (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[3]), .failed(failed[3]));

  loop_case #(.NAME("cal_unreachable"), .N(12), .TRIM_FREQ_RIGHT(150.0), .CAL_REACHABLE(0),
              .SEED(15))
    case_cal_unreachable (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[4]), .failed(failed[4]));

  loop_case #(.NAME("fixed_signs"), .N(12), .FIXED_SIGNS(1), .SEED(16))
    case_fixed_signs (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[5]), .failed(failed[5]));

  // With comparator noise LOCK drops now and then, so this case checks
  // settling only and reports the drops.
  loop_case #(.NAME("n12_noisy"), .N(12), .FINE_RIGHT(557.6), .FINE_OFFSET(16),
              .DIST_RIGHT(6.2), .TRIM_FREQ_RIGHT(33.5), .TRIM_DIST_RIGHT(70.1),
              .NOISE_PS(0.3), .SEED(17))
    case_n12_noisy (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[6]), .failed(failed[6]));

  // Preloaded codes 0.25 % slow
  loop_case #(.NAME("preload_slow"), .N(12), .FINE_RIGHT(538.6), .FINE_OFFSET(-23),
              .CALIBRATE(0), .SEED(18))
    case_preload_slow (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[7]), .failed(failed[7]));

  // Preloaded codes 1 % slow, outside the clamp
  loop_case #(.NAME("preload_far"), .N(12), .FINE_RIGHT(547.2), .FINE_OFFSET(-91),
              .CALIBRATE(0), .EXPECT_SEARCH(1), .SEED(19))
    case_preload_far (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[8]), .failed(failed[8]));

  // Ring just past the early end of the capture range: every window misses
  loop_case #(.NAME("miss_early"), .N(12), .FINE_RIGHT(566.0), .FINE_OFFSET(-142),
              .CALIBRATE(0), .EXPECT_SEARCH(1), .SEED(20))
    case_miss_early (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[9]), .failed(failed[9]));

  // Ring just past the late end of the capture range
  loop_case #(.NAME("miss_late"), .N(12), .FINE_RIGHT(488.4), .FINE_OFFSET(233),
              .CALIBRATE(0), .EXPECT_SEARCH(1), .SEED(21))
    case_miss_late (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[10]), .failed(failed[10]));

  // Preloaded at N = 6, 0.25 % fast
  loop_case #(.NAME("preload_n6_fast"), .N(6), .BAND(11), .FINE_RIGHT(431.7), .FINE_OFFSET(23),
              .DIST_RIGHT(10.2), .CALIBRATE(0), .SEED(22))
    case_preload_n6_fast (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[11]), .failed(failed[11]));

  // Right code beyond FINE's span in the top band
  loop_case #(.NAME("fine_unreachable"), .N(12), .BAND(31), .FINE_RIGHT(1100.0),
              .FINE_REACHABLE(0), .FINE_OFFSET(-77), .SEED(23))
    case_fine_unreachable (.RST_N(RST_N), .cycles(CYCLES), .passed(passed[12]), .failed(failed[12]));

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
    case_preload_slow.report();
    case_preload_far.report();
    case_miss_early.report();
    case_miss_late.report();
    case_preload_n6_fast.report();
    case_fine_unreachable.report();
    foreach (passed[i]) begin
      passed_all += passed[i];
      failed_all += failed[i];
    end
    $display("%0d passed, %0d failed", passed_all, failed_all);
    $finish_and_return(failed_all != 0);
  end

endmodule
