`timescale 1ns/1ps

// Loop logic and divider stand-in in one Icarus image for the settling run.
module settling_cosim (
  input  logic [`LOGIC_INPUTS+7:0]  IN,     // {divider IN, loop IN}
  output logic [30:0]               CODES,
  output logic [`LOGIC_FLAGS:0]     FLAGS    // {WIN, loop FLAGS}
);

  // ngspice runs one VVP simulation in a process, so the divider cannot
  // have a d_cosim of its own beside the logic, and d_cosim takes no more
  // than three vectors, so WIN rides on top of the flags.
  reatick_loop_cosim loop (
    .IN(IN[`LOGIC_INPUTS-1:0]),
    .CODES(CODES),
    .FLAGS(FLAGS[`LOGIC_FLAGS-1:0])
  );

  divider_standin divider (
    .IN(IN[`LOGIC_INPUTS+7:`LOGIC_INPUTS]),
    .OUT(FLAGS[`LOGIC_FLAGS])
  );

  `include "loop_settings.vh"

endmodule
