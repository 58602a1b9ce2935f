`timescale 1ns/1fs

// Behavioural tspc_div up to the WIN flop, which sits in the deck.
module divider_standin (
  input  logic [6:0] IN,           // {NSEL[3:0], INJ, ALIGN, MX}
  output logic [0:0] OUT           // WIN after the next MX rising edge
);

  // INPUTS HELD THROUGH X
  logic [6:0] held = 7'b0000000;

  always @(IN)
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  wire       mx    = held[0];
  wire       align = held[1];
  wire       inj   = held[2];
  wire [3:0] nsel  = held[6:3];

  // COUNT AND WINDOW
  // The count holds the complement of the transistor cell's count flops, so
  // a load of NSEL leaves N - 1 falling edges before WIN rises again. The
  // module gives the value that WIN takes at the next MX rising edge, half a
  // period ahead, and a flop in the deck clocks it out with the fitted
  // delays. d_cosim sets its outputs a fixed delay after an input event, and
  // the half period leaves room for that delay.
  logic [3:0] count = 4'd0;
  logic       win = 1'b0;
  logic       win_next = 1'b0;

  always @(posedge mx) win = win_next;

  always @(negedge mx) begin
    if (win)                 count = ~nsel;
    else if (count != 4'd15) count = count + 4'd1;
    win_next = win ? align && !inj : count == 4'd15;
  end

  assign OUT[0] = win_next;

endmodule
