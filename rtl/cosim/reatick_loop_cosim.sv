`timescale 1ns/1ps

// reatick_loop with flat vector ports for ngspice d_cosim.
module reatick_loop_cosim #(
  parameter int BAND0      = 16,
  parameter int FINE0      = 512,
  parameter int DIST0      = 12,
  parameter int TRIM_FREQ0 = 64,
  parameter int TRIM_DIST0 = 64,
  parameter int NSEL0      = 11,
  parameter bit CALIBRATE  = 1,
  parameter int DECIMATION = 4
) (
  input  logic [4:0]  IN,
  output logic [30:0] CODES,
  output logic [9:0]  FLAGS
);

  // Bit order
  //
  // | vector | bits    | signal     |
  // |--------|---------|------------|
  // | IN     | 0       | REF        |
  // | IN     | 1       | RST_N      |
  // | IN     | 2       | DEC        |
  // | IN     | 3       | MISS       |
  // | IN     | 4       | WIN        |
  // | CODES  | 9:0     | FINE[9:0]  |
  // | CODES  | 14:10   | DIST[4:0]  |
  // | CODES  | 21:15   | TRIM[6:0]  |
  // | CODES  | 26:22   | BAND[4:0]  |
  // | CODES  | 30:27   | NSEL[3:0]  |
  // | FLAGS  | 0       | EN_DIST    |
  // | FLAGS  | 1       | GATE       |
  // | FLAGS  | 2       | ALIGN      |
  // | FLAGS  | 3       | LOCK       |
  // | FLAGS  | 7:4     | STATE[3:0] |
  // | FLAGS  | 8       | CAL_FAIL   |
  // | FLAGS  | 9       | REF_TICK   |
  //
  // d_cosim ties the first node of a vector to its most significant bit, so
  // a deck lists IN as [WIN MISS DEC RST_N REF] and CODES from bit 30 down.
  // The outputs take two vectors because the Icarus shim hangs ngspice on a
  // port wider than 32 bits. REF_TICK toggles on every REF falling edge that
  // the loop sees, so a deck can count the loop's clock edges.

  // INPUTS HELD THROUGH X
  // An adc_bridge gives X between its thresholds, and Icarus takes both
  // 1 to X and X to 0 as a negedge. Each input keeps its last 0 or 1
  // instead, so a clock crossing the thresholds makes exactly one edge.
  logic [4:0] held = 5'b00000;

  always @(IN)
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  // LOOP

  logic ref_tick = 1'b0;

  always @(negedge held[0]) ref_tick <= !ref_tick;

  assign FLAGS[9] = ref_tick;

  reatick_loop #(
    .BAND0(BAND0),
    .FINE0(FINE0),
    .DIST0(DIST0),
    .TRIM_FREQ0(TRIM_FREQ0),
    .TRIM_DIST0(TRIM_DIST0),
    .NSEL0(NSEL0),
    .CALIBRATE(CALIBRATE),
    .DECIMATION(DECIMATION)
  ) loop (
    .REF(held[0]),
    .RST_N(held[1]),
    .DEC(held[2]),
    .MISS(held[3]),
    .WIN(held[4]),
    .BAND(CODES[26:22]),
    .FINE(CODES[9:0]),
    .DIST(CODES[14:10]),
    .TRIM(CODES[21:15]),
    .EN_DIST(FLAGS[0]),
    .GATE(FLAGS[1]),
    .ALIGN(FLAGS[2]),
    .NSEL(CODES[30:27]),
    .LOCK(FLAGS[3]),
    .STATE(FLAGS[7:4]),
    .CAL_FAIL(FLAGS[8])
  );

endmodule
