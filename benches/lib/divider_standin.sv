`timescale 1ns/1fs

// Count and WIN logic of a behavioural tspc_div; the WIN flop sits in the deck.
module divider_standin (
  input  logic [7:0] IN,           // {WIN, ALIGN, INJ, NSEL[3:0], MX}
  output logic [0:0] OUT           // WIN after the next MX rising edge
);

  // INPUTS HELD THROUGH X
  logic [7:0] held = 8'b00000000;

  always @(IN)
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (IN[bit_index] === 1'b0 || IN[bit_index] === 1'b1) held[bit_index] = IN[bit_index];

  wire       mx    = held[0];
  wire [3:0] nsel  = held[4:1];
  wire       inj   = held[5];
  wire       align = held[6];
  wire       win   = held[7];

  // COUNT AND NEXT WIN
  // The count holds the complement of the transistor cell's count flops, so
  // a load of NSEL leaves N - 1 falling edges before WIN rises again. The
  // next WIN is ready half a period ahead of the flop, because d_cosim sets
  // its outputs a fixed delay after an input event. Under ALIGN, WIN holds
  // until an injection in the current MX period: INJ is a short pulse here,
  // so it is kept from its rising edge to the next MX rising edge.
  logic [3:0] count = 4'd0;
  logic       injected = 1'b0;
  logic       next = 1'b0;

  always @(posedge mx) injected = 1'b0;

  always @(posedge inj) injected = 1'b1;

  always @(negedge mx)
    if (win)                 count = ~nsel;
    else if (count != 4'd15) count = count + 4'd1;

  always @(held or count or injected)
    next = win ? align && !injected : count == 4'd15;

  assign OUT[0] = next;

endmodule
