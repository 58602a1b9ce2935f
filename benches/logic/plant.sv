`timescale 1ns/1ps

// Behavioural ring, divider, EIL and ESED around one reatick_loop.
module loop_plant #(
  parameter int  START     = 0,        // as the loop's START, sets the first frequency and phase
  parameter int  N0        = 12,
  parameter int  BAND0     = 16,
  parameter int  FINE0     = 512
) (
  input  logic [4:0] band,
  input  logic [9:0] fine_code,
  input  logic [4:0] dist_code,
  input  logic [6:0] trim,
  input  logic       en_dist,
  input  logic       gate,
  input  logic       align,
  input  logic       lor,
  input  logic [3:0] nsel,
  input  bit         finished,
  input  real        ref_phase,         // ns, first REF rising edge
  input  real        frequency_error,   // ring against the model, relative
  input  real        dist_at_12,        // right DIST at N = 12
  input  real        trim_freq_at_12,   // right frequency trim at N = 12
  input  real        trim_dist_at_12,
  input  int         lost_window,       // window whose REF edge is lost, 0 for none
  input  bit         fixed_signs,       // DEC 1 in frequency and gated windows, 0 in distortion
  input  real        noise_ps,          // rms noise of the ESED comparison
  input  int         seed,
  output logic       REF,
  output logic       dec,
  output logic       miss,
  output logic       win,
  output logic       clk_ring,
  output logic       timeout
);

  // CONSTANTS
  // Ring frequency is F_BASE (1 + SPACING)^BAND + FINE_HZ (FINE - 512): bands
  // of 4.6 %, inside the 5 % budget, and a fine DAC whose step is 110 ppm at
  // 600 MHz and 220 ppm at 300 MHz, so the N = 6 and N = 12 entries differ by
  // two in fine step. Capture takes REF from EARLY ahead of the ring's own
  // edge to LATE_FRACTION of a period behind it, the capture range budget at
  // N = 12 (the schematic EIL accepted only 56 ps early at typ). A missed
  // window waits for the close timer, so its half-period stretches by the
  // late end. The EIL's realignment timer frees the ring 1.5 reference
  // periods after the window opens. After a missed window the EIL takes a
  // REF edge only once its close timer has passed the late end, and holds
  // the ring for it, so the next window realigns with one long half-period
  // and reports no MISS.
  localparam real F_BASE         = 186e6;
  localparam real SPACING        = 0.046;
  localparam real FINE_HZ        = 66e3;
  localparam real EARLY          = 0.3;     // ns
  localparam real LATE_FRACTION  = 0.3;
  localparam real TIMEOUT_DELAY  = 30.0;    // ns
  localparam real T_REF          = 20.0;
  localparam real DIST_STEP      = 0.002;   // ns
  localparam real TRIM_STEP      = 0.0012;  // ns
  localparam real DECISION_DELAY = 2.0;     // ns after the window's edge

  // DAC settling in two parts, from the settling bench at its worst corner:
  // the part of a step that BAND makes follows the band chain, and the part
  // that FINE makes follows the fine array
  localparam real TAU_BAND       = 46.0;    // ns
  localparam real TAU_FINE       = 5.1;     // ns

  // RIGHT CODES
  function automatic real dist_right(input int n);
    return dist_at_12 - 0.9 * (12 - n);
  endfunction

  function automatic real trim_freq_right(input int n);
    return trim_freq_at_12 + 2.1 * (12 - n);
  endfunction

  function automatic real trim_dist_right(input int n);
    return trim_dist_at_12 - 1.7 * (12 - n);
  endfunction

  function automatic real band_frequency(input int band_code);
    return F_BASE * (1.0 + SPACING) ** band_code;
  endfunction

  real drift = 0.0;                 // relative ring frequency change, temperature
  real skew = 0.0;                  // ns, CLK_DIV after the ring's edge

  function automatic real code_frequency(input int band_code, input int fine);
    return (band_frequency(band_code) + FINE_HZ * (fine - 512)) * (1.0 + frequency_error + drift);
  endfunction

  // REFERENCE
  // Grid edges every 10 ns from ref_phase. A stop holds stop_level from
  // stop_time until the falling grid edge resume_edge.
  realtime stop_time = 1e18;
  int      resume_edge = -1;
  bit      stop_level = 0;
  bit      stopped = 0;
  bit      stop_armed = 0;

  initial REF = 1'b0;

  // Settings are read after time zero, once the top has set them
  initial begin
    int edge_index;
    edge_index = 0;
    #0.001;
    #(ref_phase - 0.001);
    forever begin
      if (finished) wait (!finished);
      #(ref_phase + edge_index * 10.0 - $realtime);
      if (stopped && edge_index == resume_edge) begin
        stopped    = 0;
        stop_armed = 0;
      end
      if (!stopped) REF = (edge_index % 2) == 0;
      edge_index++;
    end
  end

  always @(posedge stop_armed) begin
    #(stop_time - $realtime);
    stopped = 1;
    REF     = stop_level;
  end

  function automatic realtime grid_rise(input realtime after);
    longint index;
    index = longint'($ceil((after - ref_phase) / T_REF - 1e-9));
    if (index < 0) index = 0;
    return ref_phase + index * T_REF;
  endfunction

  // Next REF rising edge at or after a time, with the stop taken in
  function automatic realtime next_rise(input realtime after);
    realtime rise;
    realtime resume;
    real     offset;
    rise = grid_rise(after);
    if (!stop_armed || rise < stop_time) return rise;
    offset = (stop_time - ref_phase) - T_REF * $floor((stop_time - ref_phase) / T_REF);
    if (stop_level && after <= stop_time && offset >= 10.0) return stop_time;
    resume = ref_phase + resume_edge * 10.0;
    return grid_rise(after > resume ? after : resume);
  endfunction

  // DAC
  // Each part is brought up to date with the old target on every code
  // change, so a change between two windows counts from its own time.
  real     frequency = 400e6;       // Hz
  real     target = 400e6;
  real     band_offset = 0.0;       // Hz, frequency less target, by part
  real     fine_offset = 0.0;
  int      fine_last = 512;
  realtime last_update = 0;

  task automatic settle();
    real band_target;
    real next_target;
    band_offset = band_offset * $exp(-($realtime - last_update) / TAU_BAND);
    fine_offset = fine_offset * $exp(-($realtime - last_update) / TAU_FINE);
    last_update = $realtime;
    band_target = code_frequency(band, fine_last);
    next_target = code_frequency(band, fine_code);
    band_offset = band_offset + target - band_target;
    fine_offset = fine_offset + band_target - next_target;
    fine_last   = fine_code;
    target      = next_target;
    frequency   = target + band_offset + fine_offset;
  endtask

  always @(band or fine_code) settle();

  // RING, DIVIDER AND EIL
  int  divide = N0;
  bit  waiting = 0;                 // ring held for a realigning REF edge
  bit  lost = 0;                    // last window not gated and without a REF edge
  int  windows = 0;
  int  injected_windows = 0;
  int  missed_windows = 0;
  int  noise_seed;

  function automatic real period_ns();
    return 1e9 / frequency;
  endfunction

  // The ring clock runs at the ring's own period and stops while the ring
  // waits for a realigning REF edge. Injection does not move its phase, so
  // against REF it slides across the whole period in a long locked run.
  initial clk_ring = 1'b0;

  always begin
    if (finished) wait (!finished);
    if (waiting) wait (!waiting);
    #(period_ns() / 2.0) clk_ring = !clk_ring;
  end

  task automatic deliver(input real delay, input bit decision);
    #(delay);
    dec = decision;
  endtask

  task automatic close_window(input real delay, input bit missed);
    #(delay);
    win  = 1'b0;
    miss = missed;
  endtask

  task automatic open_window(input real delay);
    #(delay);
    win = 1'b1;
  endtask

  initial begin
    realtime edge_time;
    dec     = 1'b0;
    miss    = 1'b0;
    win     = 1'b0;
    timeout = 1'b0;
    #0.001;
    noise_seed  = seed;
    frequency   = START == 0 ? code_frequency(16, 512) : code_frequency(BAND0, FINE0);
    target      = frequency;
    fine_last   = START == 0 ? 512 : FINE0;
    last_update = $realtime;
    // A run preloaded in lock starts with the ring on a REF edge
    #(START == 2 ? ref_phase - 0.001 : ref_phase + 3.7 - 0.001);
    edge_time = $realtime;
    forever begin
      realtime own;
      realtime opened;
      realtime reference;
      realtime when;
      real     period;
      bit      gate_seen;
      bit      align_seen;
      bit      lor_seen;
      bit      en_seen;
      bit      injected;
      bit      missed;
      bit      decision;
      bit      realigned;
      real     interval;
      real     delay;
      real     lateness;
      int      n_seen;

      if (finished) wait (!finished);
      settle();
      period = period_ns();
      own    = edge_time + divide * period;
      opened = own - period;
      if (opened > $realtime) #(opened - $realtime);
      fork open_window(skew); join_none
      settle();
      period     = period_ns();
      gate_seen  = gate;
      align_seen = align;
      lor_seen   = lor;
      en_seen    = en_dist;
      n_seen     = nsel + 1;
      injected   = 0;
      missed     = 0;

      // A lost edge is a REF edge that the EIL does not see
      if (align_seen && !lor_seen) begin
        reference = next_rise($realtime);
        waiting   = 1;
        if (reference - $realtime <= TIMEOUT_DELAY) begin
          when     = reference;
          injected = 1;
        end else begin
          when = $realtime + TIMEOUT_DELAY;
          missed = 1;
        end
      end else if (lost && !gate_seen && !lor_seen) begin
        reference = next_rise(own + LATE_FRACTION * period);
        waiting   = 1;
        if (reference - $realtime <= TIMEOUT_DELAY) begin
          when     = reference;
          injected = 1;
        end else begin
          when   = $realtime + TIMEOUT_DELAY;
          missed = 1;
        end
      end else begin
        reference = next_rise((own - EARLY > opened) ? own - EARLY : opened);
        if (!gate_seen && !lor_seen && reference <= own + LATE_FRACTION * period
            && windows + 1 != lost_window) begin
          when     = reference;
          injected = 1;
        end else if (gate_seen || lor_seen) begin
          when = own;
        end else begin
          when   = own + LATE_FRACTION * period;
          missed = 1;
        end
      end
      if (when > $realtime) #(when - $realtime);
      waiting = 0;
      windows++;
      if (injected) injected_windows++;

      realigned = align_seen || (lost && !gate_seen && !lor_seen);
      if (align_seen && !lor_seen) begin
        if (injected) begin
          divide  = n_seen;
          timeout = 0;
        end else begin
          timeout = 1;
        end
      end else if (injected) begin
        timeout = 0;
      end else if (realigned && missed) begin
        timeout = 1;
      end
      if (injected) lost = 0;
      else if (missed && !gate_seen && !lor_seen) begin
        lost = 1;
        missed_windows++;
      end

      // Decision
      lateness = own - when;
      if (realigned)      interval = period + lateness;
      else if (!injected) interval = missed ? period + LATE_FRACTION * period : period;
      else if (en_seen)   interval = period - DIST_STEP * (dist_right(divide) - dist_code);
      else                interval = period - lateness;
      delay    = period + TRIM_STEP * (trim - (en_seen ? trim_dist_right(divide) : trim_freq_right(divide)));
      if (noise_ps != 0.0) delay = delay + 1e-3 * noise_ps * $dist_normal(noise_seed, 0, 1000) / 1000.0;
      decision = interval < delay;
      if (fixed_signs) decision = !injected || !en_seen;

      fork
        close_window(0.5 * period + skew, missed && !gate_seen && !lor_seen);
        deliver(decision_time(when) - $realtime, decision);
      join_none
      edge_time = when;
    end
  end

  // A decision that would change within 0.5 ns of REF falling waits 1 ns more
  function automatic realtime decision_time(input realtime edge_at);
    realtime at;
    real     offset;
    at = edge_at + DECISION_DELAY;
    offset = (at - ref_phase - 10.0) - T_REF * $floor((at - ref_phase - 10.0) / T_REF);
    if (offset < 0.5 || offset > T_REF - 0.5) at = at + 1.0;
    return at;
  endfunction

endmodule
