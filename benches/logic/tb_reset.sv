`timescale 1ns/1ps

// Every output of the logic, and of its cosim wrapper, known from reset on.
module tb_reset;

  localparam int CYCLES = 3000;

  logic        REF = 1'b0;
  logic        RST_N = 1'b1;
  logic        dec = 1'b0;
  logic        win = 1'b0;
  logic        clk_ring = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [9:0]  fine_code;
  logic [4:0]  dist_code;
  logic [6:0]  trim;
  logic [3:0]  nsel;
  logic [3:0]  state;
  logic [10:0] flags;
  logic [30:0] codes_preload;
  logic [14:0] flags_preload;
  logic [30:0] codes_locked;
  logic [14:0] flags_locked;

  always #10 REF = !REF;
  always #0.83 clk_ring = !clk_ring;
  always #9.97 win = !win;
  always #6.1 dec = !dec;
  always #3.3 reg_addr = reg_addr + 4'd1;

  initial begin
    #1.3 RST_N = 1'b0;
    #95  RST_N = 1'b1;
  end

  // PRODUCT CONFIGURATION

  reatick_loop dut (
    .REF(REF), .RST_N(RST_N), .DEC(dec), .MISS(1'b0), .WIN(win), .CLK_RING(clk_ring),
    .TIMEOUT(1'b0), .REG_ADDR(reg_addr), .REG_WDATA(16'd0), .REG_WE(1'b0), .REG_RDATA(reg_rdata),
    .BAND(band), .FINE(fine_code), .DIST(dist_code), .TRIM(trim), .EN_DIST(flags[0]),
    .GATE(flags[1]), .ALIGN(flags[2]), .NSEL(nsel), .LOCK(flags[3]), .READY(flags[4]),
    .LOR(flags[5]), .CAL_FAIL(flags[6]), .N_ERROR(flags[7]), .RELOCK_SEARCH(flags[8]),
    .STATE(state)
  );

  assign flags[10:9] = 2'b00;

  // COSIM WRAPPER, PRELOADED AND STARTED IN LOCK

  reatick_loop_cosim #(.START(1)) preload (
    .IN({1'b0, clk_ring, win, 1'b0, dec, RST_N, REF}), .CODES(codes_preload), .FLAGS(flags_preload)
  );

  reatick_loop_cosim #(.START(2), .STEP_CYCLE(200), .STEP_N(9)) locked (
    .IN({1'b0, clk_ring, win, 1'b0, dec, RST_N, REF}), .CODES(codes_locked), .FLAGS(flags_locked)
  );

  // CHECK
  // Sampled every 2.5 ns from the assertion of reset, each output bit
  // counts once if it was ever unknown.
  localparam int WIDTH = 16 + 5 + 10 + 5 + 7 + 4 + 4 + 11 + 2 * (31 + 15);

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] seen_unknown = '0;
  int               unknown_outputs;

  assign outputs = {reg_rdata, band, fine_code, dist_code, trim, nsel, state, flags,
                    codes_preload, flags_preload, codes_locked, flags_locked};

  initial begin
    #1.4;
    repeat (CYCLES * 8) begin
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) seen_unknown[bit_index] = 1'b1;
      #2.5;
    end
    unknown_outputs = 0;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (seen_unknown[bit_index]) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
