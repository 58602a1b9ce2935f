`timescale 1ns/1ps

// Loop logic, its N write on lock and the divider stand-in in one Icarus image for the settling run.
module settling_cosim #(
  parameter int STEP_N = 12,
  parameter int HOLD   = 22    // REF falls with LOCK high before the write, and again before DONE
) (
  input  logic [14:0] IN,      // {divider IN, TIMEOUT, CLK_RING, WIN, MISS, DEC, RST_N, REF}
  output logic [30:0] CODES,
  output logic [16:0] FLAGS    // {divider WIN, DONE, loop FLAGS as in reatick_loop_cosim}
);

  // ngspice runs one VVP simulation in a process, so the divider cannot
  // have a d_cosim of its own beside the logic, and d_cosim takes no more
  // than three vectors, so WIN and DONE ride on top of the flags.

  // INPUTS HELD THROUGH X
  logic [6:0] held = 7'b0000010;

  always @(IN[6:0])
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  // WRITE OF N AND END OF THE RUN
  // N is written once LOCK has held for HOLD REF falls. DONE rises once LOCK
  // has fallen after the write and held again for HOLD REF falls, and the
  // deck stops the transient on it.
  logic ref_tick = 1'b0;
  logic write_enable = 1'b0;
  logic written = 1'b0;
  logic unlocked = 1'b0;
  logic done = 1'b0;
  int   held_falls = 0;
  logic lock;
  logic [15:0] read_data;

  always @(negedge held[0]) begin
    ref_tick <= !ref_tick;
    if (held[1]) begin
      held_falls <= lock ? held_falls + 1 : 0;
      write_enable <= !written && !write_enable && lock && held_falls + 1 == HOLD;
      if (write_enable) written <= 1'b1;
      if (written && !lock) unlocked <= 1'b1;
      if (unlocked && lock && held_falls + 1 >= HOLD) done <= 1'b1;
    end
  end

  // Progress in the ngspice log, which is all there is of a run until it ends
  always @(lock) $display("settling: LOCK %0d at %0.1f ns", lock, $realtime);
  always @(posedge written) $display("settling: N written at %0.1f ns", $realtime);
  always @(posedge done) $display("settling: DONE at %0.1f ns", $realtime);

  assign FLAGS[3]  = lock;
  assign FLAGS[9]  = ref_tick;
  assign FLAGS[14] = written;
  assign FLAGS[15] = done;

  // LOOP

  reatick_loop loop (
    .REF(held[0]),
    .RST_N(held[1]),
    .DEC(held[2]),
    .MISS(held[3]),
    .WIN(held[4]),
    .CLK_RING(held[5]),
    .TIMEOUT(held[6]),
    .REG_ADDR(4'd0),
    .REG_WDATA(16'(STEP_N)),
    .REG_WE(write_enable),
    .REG_RDATA(read_data),
    .BAND(CODES[26:22]),
    .FINE(CODES[9:0]),
    .DIST(CODES[14:10]),
    .TRIM(CODES[21:15]),
    .EN_DIST(FLAGS[0]),
    .GATE(FLAGS[1]),
    .ALIGN(FLAGS[2]),
    .NSEL(CODES[30:27]),
    .LOCK(lock),
    .READY(FLAGS[11]),
    .LOR(FLAGS[10]),
    .CAL_FAIL(FLAGS[8]),
    .N_ERROR(FLAGS[12]),
    .RELOCK_SEARCH(FLAGS[13]),
    .STATE(FLAGS[7:4])
  );

  divider_standin divider (
    .IN(IN[14:7]),
    .OUT(FLAGS[16])
  );

  `include "loop_settings.vh"

endmodule
