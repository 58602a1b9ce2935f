`timescale 1ns/1ps

// reatick_loop with flat vector ports for ngspice d_cosim.
module reatick_loop_cosim #(
  parameter int BAND0           = 16,
  parameter int FINE0           = 512,
  parameter int DIST0           = 12,
  parameter int TRIM_FREQ0      = 64,
  parameter int TRIM_DIST0      = 64,
  parameter int NSEL0           = 11,
  parameter bit CALIBRATE       = 1,
  parameter int DECIMATION      = 4,
  parameter int START           = 1,    // 0 start-up, 1 preload and realign, 2 preload in lock
  parameter int STEP_CYCLE      = 0,    // REF fall at which N = STEP_N is written, 0 for none
  parameter int STEP_N          = 12,
  parameter int TABLE_BAND      = 16,   // code table entry of STEP_N
  parameter int TABLE_FINE      = 512,
  parameter int TABLE_DIST      = 12,
  parameter int TABLE_TRIM_FREQ = 64,
  parameter int TABLE_TRIM_DIST = 64
) (
  input  logic [6:0]  IN,
  output logic [30:0] CODES,
  output logic [14:0] FLAGS
);

  // Bit order
  //
  // | vector | bits    | signal        |
  // |--------|---------|---------------|
  // | IN     | 0       | REF           |
  // | IN     | 1       | RST_N         |
  // | IN     | 2       | DEC           |
  // | IN     | 3       | MISS          |
  // | IN     | 4       | WIN           |
  // | IN     | 5       | CLK_RING      |
  // | IN     | 6       | TIMEOUT       |
  // | CODES  | 9:0     | FINE[9:0]     |
  // | CODES  | 14:10   | DIST[4:0]     |
  // | CODES  | 21:15   | TRIM[6:0]     |
  // | CODES  | 26:22   | BAND[4:0]     |
  // | CODES  | 30:27   | NSEL[3:0]     |
  // | FLAGS  | 0       | EN_DIST       |
  // | FLAGS  | 1       | GATE          |
  // | FLAGS  | 2       | ALIGN         |
  // | FLAGS  | 3       | LOCK          |
  // | FLAGS  | 7:4     | STATE[3:0]    |
  // | FLAGS  | 8       | CAL_FAIL      |
  // | FLAGS  | 9       | REF_TICK      |
  // | FLAGS  | 10      | LOR           |
  // | FLAGS  | 11      | READY         |
  // | FLAGS  | 12      | N_ERROR       |
  // | FLAGS  | 13      | RELOCK_SEARCH |
  // | FLAGS  | 14      | N_WRITTEN     |
  //
  // d_cosim ties the first node of a vector to its most significant bit, so
  // a deck lists IN as [TIMEOUT CLK_RING WIN MISS DEC RST_N REF] and CODES
  // from bit 30 down. The outputs take two vectors because the Icarus shim
  // hangs ngspice on a port wider than 32 bits. REF_TICK toggles on every
  // REF falling edge that the loop sees, so a deck can count the loop's
  // clock edges. N_WRITTEN rises at the REF fall that takes the write of
  // STEP_N. A deck that leaves CLK_RING at 0 has no loss-of-reference
  // watchdog, and LOR stays low.

  // INPUTS HELD THROUGH X
  // An adc_bridge gives X between its thresholds, and Icarus takes both
  // 1 to X and X to 0 as a negedge. Each input keeps its last 0 or 1
  // instead, so a clock crossing the thresholds makes exactly one edge.
  // RST_N starts high here, so a deck that holds it low from time zero
  // still gives the asynchronous resets their edge.
  logic [6:0] held = 7'b0000010;

  always @(IN)
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  // REF FALL COUNT AND THE WRITE OF N

  logic        ref_tick = 1'b0;
  int          ref_falls = 0;
  logic        write_enable = 1'b0;
  logic        written = 1'b0;
  logic [15:0] read_data;

  always @(negedge held[0]) begin
    ref_tick <= !ref_tick;
    if (held[1]) begin
      ref_falls    <= ref_falls + 1;
      write_enable <= STEP_CYCLE != 0 && ref_falls + 1 == STEP_CYCLE - 1;
      if (write_enable) written <= 1'b1;
    end
  end

  assign FLAGS[9]  = ref_tick;
  assign FLAGS[14] = written;

  // LOOP

  reatick_loop #(
    .BAND0(BAND0),
    .FINE0(FINE0),
    .DIST0(DIST0),
    .TRIM_FREQ0(TRIM_FREQ0),
    .TRIM_DIST0(TRIM_DIST0),
    .NSEL0(NSEL0),
    .CALIBRATE(CALIBRATE),
    .DECIMATION(DECIMATION),
    .START(START),
    .TABLE_N(STEP_CYCLE != 0 ? STEP_N : 0),
    .TABLE_BAND(TABLE_BAND),
    .TABLE_FINE(TABLE_FINE),
    .TABLE_DIST(TABLE_DIST),
    .TABLE_TRIM_FREQ(TABLE_TRIM_FREQ),
    .TABLE_TRIM_DIST(TABLE_TRIM_DIST)
  ) loop (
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
    .LOCK(FLAGS[3]),
    .READY(FLAGS[11]),
    .LOR(FLAGS[10]),
    .CAL_FAIL(FLAGS[8]),
    .N_ERROR(FLAGS[12]),
    .RELOCK_SEARCH(FLAGS[13]),
    .STATE(FLAGS[7:4])
  );

endmodule
