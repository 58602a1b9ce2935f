`timescale 1ns/1ps

// One case of the logic bench: reatick_loop in the behavioural plant, a scenario and its checks.
module logic_case #(
  parameter int START      = 0,
  parameter bit CALIBRATE  = 1,
  parameter int N0         = 12,
  parameter int BAND0      = 16,
  parameter int FINE0      = 512,
  parameter int DIST0      = 12,
  parameter int TRIM_FREQ0 = 64,
  parameter int TRIM_DIST0 = 64,
  parameter int TABLE_N    = 0,     // START 2: entry of the N stepped to
  parameter int TABLE_BAND = 16,
  parameter int TABLE_FINE = 512,
  parameter int TABLE_DIST = 12,
  parameter int TABLE_TRIM_FREQ = 64,
  parameter int TABLE_TRIM_DIST = 64
) (
  input  int  follow,
  input  int  follow_n,
  input  real ref_phase,          // ns, first REF rising edge
  input  real frequency_error,    // ring against the model, relative
  input  real drift,              // F_DRIFT: relative drift of the ring after READY
  input  real trim_freq_shift,    // added to the right frequency trim
  input  real stop_phase,         // ns after a REF falling edge
  input  bit  stop_level,
  input  int  lost_window,        // window whose REF edge the EIL misses, 0 for none
  output int  failures,
  output bit  finished,
  output int  ready_at,           // REF cycle of READY
  output int  step_worst,         // REF cycles from an N write to LOCK
  output int  lor_latency,        // ps from the first missing REF edge to LOR
  output int  lor_clear           // ps from REF's return to LOR low
);

  localparam real T_REF = 20.0;

  localparam int F_STARTUP     = 0;   // every N, then every ordered step, drift and a stale entry
  localparam int F_ALIGN       = 1;   // preloaded codes realigned from a phase
  localparam int F_LOR         = 2;
  localparam int F_LOR_REALIGN = 3;
  localparam int F_LOR_GATED   = 4;
  localparam int F_LOR_SEARCH  = 5;
  localparam int F_LOCKED      = 6;
  localparam int F_MISS        = 7;
  localparam int F_CAL_FAIL    = 8;
  localparam int F_OFFSET      = 9;   // one step of N to an entry 16 codes off
  localparam int F_LOST        = 10;  // one REF edge missed in lock
  localparam int F_DRIFT       = 11;  // every N, a drift of 154 codes at N = 12, every ordered step
  localparam int F_LOR_SLOT    = 12;  // REF stopped in the gated calibration slot of tracking
  localparam int F_LOR_LOAD    = 13;  // REF stopped in one cycle of a DVFS load to follow_n

  // DUT

  logic        REF;
  logic        rst_n = 1'b1;
  logic        dec;
  logic        miss;
  logic        win;
  logic        clk_ring;
  logic        timeout;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [9:0]  fine_code;
  logic [4:0]  dist_code;
  logic [6:0]  trim;
  logic        en_dist;
  logic        gate;
  logic        align;
  logic [3:0]  nsel;
  logic        lock;
  logic        ready;
  logic        lor;
  logic        cal_fail;
  logic        n_error;
  logic        relock_search;
  logic [3:0]  state;

  reatick_loop #(
    .START(START), .CALIBRATE(CALIBRATE), .NSEL0(N0 - 1), .BAND0(BAND0), .FINE0(FINE0),
    .DIST0(DIST0), .TRIM_FREQ0(TRIM_FREQ0), .TRIM_DIST0(TRIM_DIST0), .TABLE_N(TABLE_N),
    .TABLE_BAND(TABLE_BAND), .TABLE_FINE(TABLE_FINE), .TABLE_DIST(TABLE_DIST),
    .TABLE_TRIM_FREQ(TABLE_TRIM_FREQ), .TABLE_TRIM_DIST(TABLE_TRIM_DIST)
  ) dut (
    .REF(REF), .RST_N(rst_n), .DEC(dec), .MISS(miss), .WIN(win), .CLK_RING(clk_ring),
    .TIMEOUT(timeout), .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we),
    .REG_RDATA(reg_rdata), .BAND(band), .FINE(fine_code), .DIST(dist_code), .TRIM(trim),
    .EN_DIST(en_dist), .GATE(gate), .ALIGN(align), .NSEL(nsel), .LOCK(lock), .READY(ready),
    .LOR(lor), .CAL_FAIL(cal_fail), .N_ERROR(n_error), .RELOCK_SEARCH(relock_search), .STATE(state)
  );

  // PLANT

  loop_plant #(.START(START), .N0(N0), .BAND0(BAND0), .FINE0(FINE0)) plant (
    .band(band), .fine_code(fine_code), .dist_code(dist_code), .trim(trim), .en_dist(en_dist),
    .gate(gate), .align(align), .lor(lor), .nsel(nsel), .finished(finished), .ref_phase(ref_phase),
    .frequency_error(frequency_error), .dist_at_12(16.4), .trim_freq_at_12(40.3 + trim_freq_shift),
    .trim_dist_at_12(85.7), .lost_window(lost_window), .fixed_signs(1'b0), .noise_ps(0.0), .seed(1),
    .REF(REF), .dec(dec), .miss(miss), .win(win), .clk_ring(clk_ring), .timeout(timeout)
  );

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge REF) #1;
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge REF) #1;
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge REF) #1;
    reg_addr = address;
    #0.5 data = reg_rdata;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge REF);
  endtask

  // CHECKS

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name(), what);
    end
  endtask

  function automatic string case_name();
    return $sformatf("follow %0d N %0d, REF phase %0.2f, error %0.0e, stop %0.2f %0d", follow, follow_n,
                     ref_phase, frequency_error, stop_phase, stop_level);
  endfunction

  int      cycle = 0;                // REF falling edges after reset
  int      lor_rises = 0;
  realtime lor_rise_time = 0;
  realtime lor_fall_time = 0;
  bit      lor_prev = 0;
  int      lock_falls = 0;
  bit      lock_prev = 0;
  int      lock_with_fail = 0;
  int      searches_from_track = 0;
  int      hops = 0;
  logic [3:0] state_prev = 0;
  logic [4:0] band_prev = 0;
  bit      held_broken = 0;
  bit      entries_broken = 0;
  logic [30:0] codes_at_lor;
  logic [6:0][56:0] entries_at_lor;

  // Every field of the stored entries, entry N - 6 at index N - 6
  function automatic logic [56:0] entry(input int index);
    return {dut.table_band[index], dut.table_fine[index], dut.table_fraction[index], dut.table_dist[index],
            dut.table_trim_freq[index], dut.table_trim_dist[index], dut.table_step[index],
            dut.table_spacing[index]};
  endfunction

  function automatic logic [6:0][56:0] entries();
    for (int index = 0; index < 7; index++) entries[index] = entry(index);
  endfunction

  always @(posedge lor) begin
    lor_rises++;
    lor_rise_time  = $realtime;
    codes_at_lor   = {nsel, band, trim, dist_code, fine_code};
    entries_at_lor = entries();
  end

  always @(negedge lor) lor_fall_time = $realtime;

  always @(negedge REF) #1 begin
    if (rst_n) cycle++;
    if (lock && !lock_prev) ;
    if (!lock && lock_prev) lock_falls++;
    if (lock && cal_fail) lock_with_fail++;
    if (state == 4'd5 && (state_prev == 4'd3 || state_prev == 4'd4)) searches_from_track++;
    if (state_prev == 4'd4 && band != band_prev) hops++;
    lock_prev  = lock;
    state_prev = state;
    band_prev  = band;
  end

  // Codes must hold while REF is gone, and the stored entries while LOR is high
  always @(fine_code or band or dist_code or trim or nsel)
    if (lor && plant.stopped && codes_at_lor != {nsel, band, trim, dist_code, fine_code}) held_broken = 1;

  always @(dut.table_band or dut.table_fine or dut.table_fraction or dut.table_dist or dut.table_trim_freq
           or dut.table_trim_dist or dut.table_step or dut.table_spacing)
    if (lor && entries() != entries_at_lor) entries_broken = 1;

  // SCENARIOS

  task automatic reset();
    #1.1 rst_n = 1'b0;
    #(ref_phase + 95.0) rst_n = 1'b1;
  endtask

  task automatic wait_ready(input int limit);
    int waited;
    waited = 0;
    while (!ready && waited < limit) begin
      @(negedge REF);
      waited++;
    end
    ready_at = cycle;
  endtask

  // Lock within a number of REF cycles, 0 when it does not come
  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    for (int count = 1; count <= limit; count++) begin
      @(negedge REF);
      if (lock) begin
        taken = count;
        break;
      end
    end
  endtask

  // Every entry must sit within 0.1 % of its frequency, and its fine step
  // and spacing within 15 % of the plant's
  task automatic check_table();
    logic [15:0] word;
    int   entry_band;
    int   entry_fine;
    int   entry_step;
    int   entry_spacing;
    real  error;
    real  step_true;
    real  spacing_true;
    for (int n = 6; n <= 12; n++) begin
      write_register(4'd7, 16'(n));
      read_register(4'd8, word);
      entry_fine = $signed(word);
      read_register(4'd9, word);
      entry_band = word[12:8];
      read_register(4'd11, word);
      entry_step = word[7:0];
      read_register(4'd12, word);
      entry_spacing = word[9:0];
      error = plant.code_frequency(entry_band, entry_fine) / (n * 50e6) - 1.0;
      step_true    = plant.FINE_HZ * 512.0 * 1024.0 / (n * 50e6);
      spacing_true = plant.band_frequency(entry_band) * plant.SPACING / plant.FINE_HZ;
      check(error < 1e-3 && error > -1e-3,
            $sformatf("entry of N = %0d at %.3f %% (band %0d, FINE %0d)", n, error * 100.0, entry_band, entry_fine));
      check(entry_step > 0.85 * step_true && entry_step < 1.15 * step_true,
            $sformatf("fine step of N = %0d is %0d against %.1f", n, entry_step, step_true));
      check(entry_spacing > 0.85 * spacing_true && entry_spacing < 1.15 * spacing_true,
            $sformatf("spacing of N = %0d is %0d against %.1f", n, entry_spacing, spacing_true));
    end
  endtask

  // One step of N, which must lock within 4 us (200 REF cycles)
  int steps_done = 0;
  int step_fastest = 1000;
  int step_slowest = 0;

  // Every ordered pair: seven cycles of stride 1 to 6 from N = 12
  task automatic every_step();
    int current;
    int done;
    current = 6;
    done    = steps_done;
    for (int stride = 1; stride <= 6; stride++)
      for (int count = 0; count < 7; count++) begin
        current = (current + stride) % 7;
        step_n(current + 6);
      end
    check(steps_done == done + 42, "42 ordered steps");
  endtask

  // The ring's frequency moves by a fraction over a number of REF cycles,
  // slowly enough for tracking to follow
  task automatic ramp_drift(input real change, input int count);
    real start;
    int  searches_before;
    start = plant.drift;
    searches_before = searches_from_track;
    for (int index = 0; index < count; index++) begin
      @(negedge REF);
      plant.drift = start + change * (index + 1) / count;
    end
    wait_cycles(200);
    check(searches_from_track == searches_before, "no count search during the drift");
    check(lock, "LOCK held after the drift");
  endtask

  task automatic step_n(input int n);
    int taken;
    int from;
    logic [15:0] word;
    from = nsel + 1;
    write_register(4'd1, 16'h0070);
    write_register(4'd0, 16'(n));
    wait_lock(400, taken);
    steps_done++;
    $display("step from N = %0d to %0d, scenario %0d: LOCK after %0d cycles", from, n, follow, taken);
    if (taken > step_worst) step_worst = taken;
    if (taken > step_slowest) step_slowest = taken;
    if (taken < step_fastest) step_fastest = taken;
    read_register(4'd0, word);
    check(taken != 0 && taken <= 200 && word == 16'(n) && !relock_search && !n_error,
          $sformatf("step to N = %0d: LOCK after %0d cycles, N reads %0d, time-out flag %b, error %b",
                    n, taken, word, relock_search, n_error));
    wait_cycles(20);
  endtask

  // Stop REF stop_phase after a REF fall, at stop_level, for a number of periods
  realtime first_missing;
  realtime resume_time;

  task automatic stop_after(input realtime fall, input real phase, input int periods);
    plant.stop_time   = fall + phase;
    plant.stop_level  = stop_level;
    first_missing     = missing_edge(plant.stop_time, stop_level);
    plant.resume_edge = 2 * int'($ceil((plant.stop_time - ref_phase) / T_REF)) + 2 * periods + 1;
    plant.stop_armed  = 1;
    wait (plant.stopped);
    wait (!plant.stopped);
    resume_time = $realtime;
  endtask

  task automatic stop_reference(input real phase);
    @(negedge REF);
    stop_after($realtime, phase, 12);
  endtask

  // The first grid edge that REF, held at level from a time, no longer makes
  function automatic realtime missing_edge(input realtime from, input bit level);
    realtime edge_at;
    edge_at = plant.grid_rise(from + 1e-3);
    if (level && edge_at - 10.0 > from) edge_at = edge_at - 10.0;
    else if (level) edge_at = edge_at + 10.0;
    return edge_at;
  endfunction

  task automatic check_lor(input int relock_limit);
    int taken;
    check(lor_rises >= 1 && lor_rise_time <= first_missing + 4.0 * T_REF,
          $sformatf("LOR %.1f ns after the first missing edge", lor_rise_time - first_missing));
    if (lor_rises >= 1) lor_latency = int'((lor_rise_time - first_missing) * 1000.0);
    check(!held_broken, "codes held while REF is gone");
    check(!entries_broken, "stored entries held while LOR is high");
    for (int count = 0; count < 20 && lor; count++) @(negedge REF);
    check(!lor, "LOR clears once REF returns");
    if (!lor) lor_clear = int'((lor_fall_time - resume_time) * 1000.0);
    wait_lock(relock_limit, taken);
    check(taken != 0, $sformatf("LOCK returns after REF (N = %0d)", nsel + 1));
    check(lor_rises == 1, $sformatf("LOR rose %0d times", lor_rises));
  endtask

  initial begin
    int taken;
    int searches_before;
    int lock_falls_before;
    logic [4:0] band_before;
    logic [15:0] status;
    logic [15:0] word;

    failures    = 0;
    finished    = 0;
    ready_at    = 0;
    step_worst  = 0;
    lor_latency = 0;
    lor_clear   = 0;
    reset();

    case (follow)

      // START-UP OVER EVERY N
      F_STARTUP, F_DRIFT: begin
        wait_ready(90000);
        check(ready, $sformatf("READY after %0d cycles", cycle));
        wait_lock(400, taken);
        check(taken != 0 && nsel == 4'd11, "LOCK at N = 12 after READY");
        read_register(4'd1, status);
        check(!status[7] && !relock_search, "every N locked in its start-up visit");
        check_table();

        // A drift of 154 fine steps at N = 12 (1.69 %, 77 steps at N = 6)
        // leaves every entry stale by as much, and each step converts the
        // live N's drift
        if (follow == F_DRIFT) begin
          ramp_drift(drift, 16940);
          every_step();
          $display("relock_cycles_drift_%s_max = %0d", drift > 0.0 ? "fast" : "slow", step_slowest);
        end else begin
          every_step();
          $display("relock_cycles_fresh_min = %0d", step_fastest);
          $display("relock_cycles_fresh_max = %0d", step_slowest);
        end

        band_before = band;
        write_register(4'd0, 16'd5);
        wait_cycles(3);
        check(n_error && band == band_before && nsel == 4'd11 && state != 4'd8, "N = 5 refused, nothing changes");
        write_register(4'd1, 16'h0030);
        write_register(4'd0, 16'd13);
        wait_cycles(3);
        check(n_error && band == band_before && nsel == 4'd11 && state != 4'd8, "N = 13 refused, nothing changes");
        write_register(4'd1, 16'h0030);
        wait_cycles(2);
        check(!n_error, "error bit cleared");

        // The ring slows by 4 % over 800 us, which walks FINE up past 85 %
        // and hops BAND, and leaves the entry of N = 6 stale by 4 %
        if (follow == F_STARTUP) begin
          ramp_drift(-0.04, 40000);
          check(hops >= 1, $sformatf("%0d band hops during the drift", hops));
          step_n(6);
          step_n(12);
          step_n(9);
        end
        wait_cycles(100);
      end

      F_OFFSET: begin
        wait_cycles(300);
        check(lock, "LOCK before the step");
        step_n(follow_n);
        wait_cycles(100);
      end

      // The EIL realigns the ring in the window after the miss, which
      // injects without MISS, and LOCK returns without a search
      F_LOST: begin
        logic [9:0] fine_before;
        wait_cycles(1000);
        fine_before = dut.q.fine_code;
        lock_falls  = 0;
        wait_cycles(4000);
        check(lock_falls == 1, $sformatf("LOCK fell %0d times for one missed edge", lock_falls));
        check(searches_from_track == 0, "no count search after one missed edge");
        check(dut.q.fine_code <= fine_before + 10'd2 && dut.q.fine_code + 10'd2 >= fine_before,
              $sformatf("FINE %0d after the miss, %0d before", dut.q.fine_code, fine_before));
        check(plant.missed_windows == 1, $sformatf("%0d windows missed for one missed edge", plant.missed_windows));
      end

      F_ALIGN: begin
        wait_lock(300, taken);
        check(taken != 0, "LOCK within 300 cycles of reset from a preload");
        wait_cycles(200);
        check(searches_from_track == 0, "no count search");
      end

      // LOSS OF REFERENCE
      F_LOR: begin
        wait_cycles(300);
        stop_reference(stop_phase);
        check_lor(2500);
      end

      // REF stops while the preload realigns after reset
      F_LOR_REALIGN: begin
        wait (align);
        stop_reference(stop_phase);
        check_lor(2500);
      end

      F_LOR_GATED: begin
        wait_cycles(100);
        @(posedge gate);
        stop_reference(stop_phase);
        check_lor(2500);
      end

      // REF stops just after the REF fall that gates the calibration slot,
      // so GATE stays high while it is gone
      F_LOR_SLOT: begin
        wait_cycles(100);
        @(posedge gate);
        stop_after($realtime, stop_phase, 12);
        check_lor(2500);
      end

      // REF stops for 300 ns stop_phase after the REF fall that takes the
      // write of N. The write completes at the new N, or is refused with its
      // error bit, and only the target's entry may change.
      F_LOR_LOAD: begin
        realtime load_start;
        logic [6:0][56:0] entries_before;
        logic [15:0] word;
        wait_cycles(300);
        check(lock, "LOCK before the write");
        entries_before = entries();
        @(negedge REF) #1;
        reg_addr  = 4'd0;
        reg_wdata = 16'(follow_n);
        reg_we    = 1'b1;
        @(negedge REF);
        load_start = $realtime;
        fork #1 reg_we = 1'b0; join_none
        stop_after(load_start, stop_phase, 15);
        check_lor(2500);
        read_register(4'd0, word);
        check((word == 16'(follow_n) && !n_error && nsel == 4'(follow_n - 1))
              || (word == 16'(N0) && n_error && nsel == 4'(N0 - 1)),
              $sformatf("N reads %0d with N_ERROR %b after REF returns", word, n_error));
        for (int index = 0; index < 7; index++)
          if (index != follow_n - 6)
            check(entry(index) == entries_before[index],
                  $sformatf("entry of N = %0d kept through the load", index + 6));
      end

      // REF stops during the count search after reset, outside tracking
      F_LOR_SEARCH: begin
        wait_cycles(300);
        stop_reference(stop_phase);
        check_lor(6000);
      end

      // 10^4 locked cycles, CLK_DIV delayed by 0 to 0.3 ns, counted once
      // the trims have left the rounded preload for their balance
      F_LOCKED: begin
        plant.skew = (N0 - 6) * 0.05;
        wait_cycles(1000);
        lock_falls = 0;
        wait_cycles(10000);
        check(lock_falls == 0 && lock && searches_from_track == 0,
              $sformatf("LOCK fell %0d times in 10^4 cycles", lock_falls));
      end

      // Preloaded just beyond an end of the capture range
      F_MISS: begin
        wait_cycles(5000);
        check(searches_from_track >= 1, "misses lead to a count search");
      end

      F_CAL_FAIL: begin
        wait_cycles(5000);
        read_register(4'd3, word);
        check(cal_fail && !lock, $sformatf("CAL_FAIL %b and LOCK %b", cal_fail, lock));
        check(word[14:8] == 7'd127, $sformatf("frequency trim at its rail (%0d)", word[14:8]));
      end

      default: check(0, "unknown scenario");
    endcase

    check(follow == F_CAL_FAIL || lock, "LOCK at the end");
    check(follow == F_LOR || follow == F_LOR_REALIGN || follow == F_LOR_GATED || follow == F_LOR_SEARCH
          || follow == F_LOR_SLOT || follow == F_LOR_LOAD || lor_rises == 0,
          $sformatf("%0d LOR with REF running", lor_rises));
    check(lock_with_fail == 0, "LOCK never with CAL_FAIL");
    finished = 1;
  end

endmodule


module tb_logic;

  localparam int CASES = 235;
  localparam int LOAD_CYCLES = 42;
  localparam int OFFSET_FIRST = 98;
  localparam int OFFSET_LAST = 181;

  int failures [CASES];
  bit finished [CASES];
  int ready_at [CASES];
  int step_worst [CASES];
  int lor_latency [CASES];
  int lor_clear [CASES];

  // Right codes of the plant at N = 6 to 12, from its frequency model
  function automatic int band_right(input int n);
    case (n) 6: return 11; 7: return 15; 8: return 17; 9: return 20; 10: return 22; 11: return 24; default: return 26; endcase
  endfunction

  function automatic int fine_right(input int n);
    case (n) 6: return 436; 7: return 282; 8: return 519; 9: return 402; 10: return 508; 11: return 552; default: return 529; endcase
  endfunction

  function automatic int dist_right(input int n);
    return (164 - 9 * (12 - n) + 5) / 10;
  endfunction

  function automatic int trim_freq_right(input int n);
    return (403 + 21 * (12 - n) + 5) / 10;
  endfunction

  function automatic int trim_dist_right(input int n);
    return (857 - 17 * (12 - n) + 5) / 10;
  endfunction

  `define CASE_PORTS(index) \
    .failures(failures[index]), .finished(finished[index]), .ready_at(ready_at[index]), \
    .step_worst(step_worst[index]), .lor_latency(lor_latency[index]), .lor_clear(lor_clear[index])

  `define RIGHT(n) \
    .N0(n), .BAND0(band_right(n)), .FINE0(fine_right(n)), .DIST0(dist_right(n)), \
    .TRIM_FREQ0(trim_freq_right(n)), .TRIM_DIST0(trim_dist_right(n))

  // FULL START-UP, THEN EVERY ORDERED N STEP, DRIFT WITH A BAND HOP AND STALE ENTRIES
  logic_case #(.START(0)) startup (
    .follow(0), .follow_n(12), .ref_phase(1.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(0));

  // REALIGNMENT OF PRELOADED CODES FROM 16 PHASES, FREQUENCY ERRORS 0 AND +-0.01 %
  for (genvar phase_index = 0; phase_index < 16; phase_index++) begin : align
    for (genvar error_index = 0; error_index < 3; error_index++) begin : error
      localparam int INDEX = 1 + phase_index * 3 + error_index;
      localparam real PHASE = 1.0 + phase_index * 1.25;
      localparam real ERROR = (error_index - 1) * 1e-4;
      logic_case #(.START(1), .CALIBRATE(0), `RIGHT(12)) run (
        .follow(1), .follow_n(12), .ref_phase(PHASE),
        .frequency_error(ERROR), .drift(0.0), .trim_freq_shift(0.0), .stop_phase(0.0),
        .stop_level(1'b0), .lost_window(0), `CASE_PORTS(INDEX));
    end
  end

  // 10^4 LOCKED CYCLES AT EVERY N, CLK_DIV SKEW SWEPT
  for (genvar n = 6; n <= 12; n++) begin : locked
    localparam int INDEX = 49 + n - 6;
    logic_case #(.START(2), `RIGHT(n)) run (
      .follow(6), .follow_n(INDEX - 43), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
      .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(INDEX));
  end

  // LOSS OF REFERENCE IN TRACKING, EIGHT PHASES, HIGH AND LOW, N = 12 AND 6
  for (genvar phase_index = 0; phase_index < 8; phase_index++) begin : lor
    for (genvar level = 0; level < 2; level++) begin : stop
      localparam int INDEX = 56 + phase_index * 4 + level * 2;
      localparam real PHASE = 0.37 + phase_index * 2.5;
      localparam bit HIGH = level == 1;
      logic_case #(.START(2), `RIGHT(12)) n12 (
        .follow(2), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
        .stop_phase(PHASE), .stop_level(HIGH),
        .lost_window(0), `CASE_PORTS(INDEX));
      logic_case #(.START(2), `RIGHT(6)) n6 (
        .follow(2), .follow_n(6), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
        .stop_phase(PHASE), .stop_level(HIGH),
        .lost_window(0), `CASE_PORTS(INDEX + 1));
    end
  end

  // LOSS OF REFERENCE DURING A REALIGNMENT, A GATED CYCLE AND A COUNT SEARCH
  for (genvar level = 0; level < 2; level++) begin : lor_special
    localparam int INDEX = 88 + level;
    localparam bit HIGH = level == 1;
    logic_case #(.START(1), .CALIBRATE(0), `RIGHT(12)) realign (
      .follow(3), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
      .stop_phase(3.3), .stop_level(HIGH), .lost_window(0), `CASE_PORTS(INDEX));
    logic_case #(.START(2), `RIGHT(12)) gated (
      .follow(4), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
      .stop_phase(0.2), .stop_level(HIGH), .lost_window(0), `CASE_PORTS(INDEX + 2));
    logic_case #(.START(1), .CALIBRATE(1), `RIGHT(12)) search (
      .follow(5), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
      .stop_phase(7.3), .stop_level(HIGH), .lost_window(0), `CASE_PORTS(INDEX + 4));
  end

  // CALIBRATION THAT CANNOT SUCCEED
  // The right frequency trim sits at 150, past the top of the 7-bit trim.
  logic_case #(.START(1), .CALIBRATE(1), `RIGHT(12)) cal_fail (
    .follow(8), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(110.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(94));

  // MISSES JUST BEYOND EACH END OF THE CAPTURE RANGE
  // The ring 1.56 % slow puts REF 0.31 ns ahead of its edge, 2.6 % fast
  // puts REF 0.31 T behind it.
  logic_case #(.START(1), .CALIBRATE(0), `RIGHT(12)) miss_early (
    .follow(7), .follow_n(12), .ref_phase(2.0), .frequency_error(-0.0156), .drift(0.0), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(95));

  logic_case #(.START(1), .CALIBRATE(0), `RIGHT(12)) miss_late (
    .follow(7), .follow_n(12), .ref_phase(2.0), .frequency_error(0.026), .drift(0.0), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(96));

  // START-UP, A DRIFT OF 154 FINE STEPS AT N = 12 EACH WAY, EVERY ORDERED STEP
  logic_case #(.START(0)) drift_fast (
    .follow(11), .follow_n(12), .ref_phase(1.0), .frequency_error(0.0), .drift(0.01694), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(97));

  logic_case #(.START(0)) drift_slow (
    .follow(11), .follow_n(12), .ref_phase(1.0), .frequency_error(0.0), .drift(-0.01694), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(184));

  // EVERY ORDERED STEP TO AN ENTRY 16 CODES LOW AND HIGH
  for (genvar from = 6; from <= 12; from++) begin : offset
    for (genvar to = 6; to <= 12; to++) begin : step
      if (to != from) begin : pair
        for (genvar sign = 0; sign < 2; sign++) begin : side
          localparam int INDEX = OFFSET_FIRST + 2 * ((from - 6) * 6 + (to < from ? to - 6 : to - 7)) + sign;
          localparam int TARGET = to;
          logic_case #(.START(2), `RIGHT(from), .TABLE_N(to), .TABLE_BAND(band_right(to)),
                       .TABLE_FINE(fine_right(to) + (sign ? 16 : -16)), .TABLE_DIST(dist_right(to)),
                       .TABLE_TRIM_FREQ(trim_freq_right(to)), .TABLE_TRIM_DIST(trim_dist_right(to))) run (
            .follow(9), .follow_n(TARGET), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
            .stop_phase(0.0), .stop_level(1'b0), .lost_window(0), `CASE_PORTS(INDEX));
        end
      end
    end
  end

  // ONE MISSED REF EDGE IN LOCK, N = 12 AND 6
  logic_case #(.START(2), `RIGHT(12)) lost_12 (
    .follow(10), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(3000), `CASE_PORTS(182));

  logic_case #(.START(2), `RIGHT(6)) lost_6 (
    .follow(10), .follow_n(6), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
    .stop_phase(0.0), .stop_level(1'b0), .lost_window(3000), `CASE_PORTS(183));

  // LOSS OF REFERENCE IN THE CALIBRATION SLOT, TWO PHASES, HIGH AND LOW, N = 12 AND 6
  for (genvar phase_index = 0; phase_index < 2; phase_index++) begin : lor_slot
    for (genvar level = 0; level < 2; level++) begin : stop
      localparam int INDEX = 185 + phase_index * 4 + level * 2;
      localparam real PHASE = 0.37 + level * 10.0 + phase_index * 5.0;
      localparam bit HIGH = level == 1;
      logic_case #(.START(2), `RIGHT(12)) n12 (
        .follow(12), .follow_n(12), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
        .stop_phase(PHASE), .stop_level(HIGH),
        .lost_window(0), `CASE_PORTS(INDEX));
      logic_case #(.START(2), `RIGHT(6)) n6 (
        .follow(12), .follow_n(6), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
        .stop_phase(PHASE), .stop_level(HIGH),
        .lost_window(0), `CASE_PORTS(INDEX + 1));
    end
  end

  // LOSS OF REFERENCE FOR 300 NS IN EVERY CYCLE OF A DVFS LOAD FROM N = 12 TO 8,
  // LOW IN EVEN CYCLES AND HIGH IN ODD ONES, UP TO THE END OF THE REALIGNMENT
  for (genvar load_cycle = 0; load_cycle < LOAD_CYCLES; load_cycle++) begin : lor_load
    localparam int INDEX = 193 + load_cycle;
    localparam real PHASE = 20.0 * load_cycle + 0.37 + 10.0 * (load_cycle % 2);
    localparam bit HIGH = load_cycle % 2 == 1;
    logic_case #(.START(2), `RIGHT(12), .TABLE_N(8), .TABLE_BAND(band_right(8)), .TABLE_FINE(fine_right(8)),
                 .TABLE_DIST(dist_right(8)), .TABLE_TRIM_FREQ(trim_freq_right(8)),
                 .TABLE_TRIM_DIST(trim_dist_right(8))) run (
      .follow(13), .follow_n(8), .ref_phase(2.0), .frequency_error(0.0), .drift(0.0), .trim_freq_shift(0.0),
      .stop_phase(PHASE), .stop_level(HIGH),
      .lost_window(0), `CASE_PORTS(INDEX));
  end

  // FIRST MISSING EDGE
  // Known answers on the start-up case's grid, REF rising at 1 ns and every
  // 20 ns after, for each level stopped in each half of the period
  int edge_failures = 0;

  task automatic expect_missing(input real stop_at, input bit level, input real answer);
    real found;
    found = startup.missing_edge(stop_at, level);
    if (found != answer) begin
      edge_failures++;
      $display("FAIL first missing edge after a stop %0d at %.2f ns: %.2f ns, expected %.2f ns",
               level, stop_at, found, answer);
    end
  endtask

  initial begin
    #2;
    expect_missing(11.37, 1'b0, 21.0);
    expect_missing(11.37, 1'b1, 31.0);
    expect_missing(21.37, 1'b1, 31.0);
    expect_missing(21.37, 1'b0, 41.0);
  end

  // SUMMARY
  // A case that has not finished by the limit counts as a failure.
  localparam int LIMIT_CYCLES = 160000;

  initial begin
    static int total = 0;
    static int unfinished = 0;
    static int ready_worst = 0;
    static int steps_worst = 0;
    static int offset_worst = 0;
    static int latency_worst = 0;
    static int clear_worst = 0;
    bit all_done;

    for (int count = 0; count < LIMIT_CYCLES / 1000; count++) begin
      #(1000 * 20.0);
      all_done = 1;
      foreach (finished[index]) all_done &= finished[index];
      if (all_done) break;
    end

    foreach (failures[index]) begin
      total += failures[index];
      if (!finished[index]) begin
        unfinished++;
        $display("FAIL case %0d did not finish", index);
      end
      if (ready_at[index] > ready_worst)      ready_worst = ready_at[index];
      if (step_worst[index] > steps_worst)    steps_worst = step_worst[index];
      if (index >= OFFSET_FIRST && index <= OFFSET_LAST && step_worst[index] > offset_worst)
        offset_worst = step_worst[index];
      if (lor_latency[index] > latency_worst) latency_worst = lor_latency[index];
      if (lor_clear[index] > clear_worst)     clear_worst = lor_clear[index];
    end
    $display("cases = %0d", CASES);
    $display("ready_cycles = %0d", ready_worst);
    $display("relock_cycles_offset_max = %0d", offset_worst);
    $display("relock_cycles_max = %0d", steps_worst);
    $display("lor_delay_ns_max = %0.2f", latency_worst / 1000.0);
    $display("lor_clear_ns_max = %0.2f", clear_worst / 1000.0);
    $display("failures = %0d", total + unfinished + edge_failures);
    $finish;
  end

endmodule
