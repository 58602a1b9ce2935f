`timescale 1ns/1fs

// Binary search of both DCDL trims in alternate gated windows of one run.
module trim_search #(
  parameter int SKIP = 1           // windows left out while the ring settles
) (
  input  logic [2:0] IN,           // {DEC, CLKO, WIN}
  output logic [7:0] OUT           // {EN_DIST, TRIM[6:0]}
);

  logic [2:0] held = 3'b000;

  always @(IN)
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  // SEARCH
  // Each mode takes the logic's steps 32, 16, 8, 4, 2, 1, 1 from 64. The
  // first SKIP windows are not used: the ring is still 0.05% slow at the
  // first one, and a wrong first step of a binary search is never undone.
  // DEC = 1 means the DCDL is longer than the ring period. DEC is read
  // on the third CLKO falling edge after WIN falls, when the decision has
  // resolved and well before the next window. A delay in the
  // module would not do, because d_cosim only runs it at input events.
  logic [6:0] trim_freq = 7'd64;
  logic [6:0] trim_dist = 7'd64;
  logic       en_dist = 1'b0;
  int         skipped = 0;
  int         decisions = 0;
  int         falls = 3;

  function automatic logic [6:0] step_of(input int index);
    step_of = (index < 6) ? (7'd32 >> index) : 7'd1;
  endfunction

  function automatic logic [6:0] moved(input logic [6:0] code, input logic longer,
                                       input logic [6:0] step);
    if (longer) moved = (code < step) ? 7'd0 : code - step;
    else        moved = (code > 7'd127 - step) ? 7'd127 : code + step;
  endfunction

  always @(negedge held[0]) falls = 0;

  always @(negedge held[1])
    if (falls < 3) begin
      falls = falls + 1;
      if (falls == 3 && skipped < SKIP) begin
        skipped = skipped + 1;
      end else if (falls == 3 && decisions < 14) begin
        if (en_dist) trim_dist = moved(trim_dist, held[2], step_of(decisions / 2));
        else         trim_freq = moved(trim_freq, held[2], step_of(decisions / 2));
        $display("trim_decision_%0d = %0d", decisions, held[2]);
        decisions = decisions + 1;
        en_dist = !en_dist;
        if (decisions == 14) begin
          $display("trim_freq_found = %0d", trim_freq);
          $display("trim_dist_found = %0d", trim_dist);
        end
      end
    end

  assign OUT = {en_dist, en_dist ? trim_dist : trim_freq};

endmodule
