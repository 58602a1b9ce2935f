# Loop: LOR at the start of a run

## What failed

Once the decks fed the core's TIMEOUT and CLKO to the logic, the two-run bench's settling run at slow (stand-in ring, START = 1, N = 11) raised LOR 55 ns after time zero. The logic then held its codes, and when LOR cleared at 146 ns it went back to a count search with GATE high, where it stayed to the end of the run at 5.2 us. FINE never moved and the run gave no lock. The typ and fast settling runs of the same bench ran past 200 cycles without the end flag, and were stopped before they wrote their traces. The slow transistor run of the same bench (START = 2, RST released at 20 ns) had LOR high in 6 of its last 10 periods.

The all-transistor bench's deck, which releases RST at 60 ns, ran 8 cycles at typ (band 23, FINE 527, trims 80 and 80) with LOR low throughout.

## Cause

The watchdog's TIMEOUT synchroniser is reset to 000 and takes a rising edge of its last two stages as a time-out. The EIL's TIMEOUT latch can be high from the operating point until the first injection, so the first ring-clock cycles after a reset that comes before the first injection see a rising edge that never happened, and LOR is set. The all-transistor deck releases RST after the first injection, which is why it does not see it. At slow the run shows exactly this sequence: ALIGN high from the start, the realigning window missing the REF edge at 27 ns, the ring held until REF at 47 ns, and LOR 7 ns after the ring restarted, which is three cycles of the ring's half-rate clock.

## Fix

The two-run decks now release RST at 60 ns, after the first injection, as the all-transistor deck does. The first 300 ns of the slow settling deck with that reset and the logic as it is on this branch kept LOR low, injected in every cycle from 47 ns, and left ALIGN at 158 ns with FINE and DIST moving.

The hazard stays in the logic, which must not take a TIMEOUT that is already high at reset as an event. Resetting the synchroniser to 111 in `rtl/reatick_loop.sv` does that (`timeout_sync <= 3'b111;` in the reset branch of the ring-domain process), so only a TIMEOUT that falls and rises again sets LOR. The typ and fast settling runs were repeated with RST at 20 ns and that change in a local copy of the logic, which is not in this branch.
