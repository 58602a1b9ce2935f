# ESED: path mismatch with the real dcdl load

The first flop drives the dcdl, whose first stage is 6u/3u, about 15 fF with its wire. The second flop drives only the sense amplifier. With the drawn dcdl in place of a ring_stage copy the first flop's clock-to-Q rose 27 ps above the second's, and the untrimmed mismatch at nominal sizes went from 0.73 to 1.13 ps at typ and to 1.5 ps at slow.

Two terms made the two modes differ:

- The CLKX edge moves by a fraction of a picosecond with the flops' internal state, through their clock gates. That shift was -0.85 ps between the two CLKX edges of the frequency mode and +0.18 ps in the distortion mode (slow).
- The difference between the two clock-to-Q delays depends on the CLKX slope, which is not the same when CLKX comes through the pass gate or the inverting branch.

We raised the XOR output to 2u/4u, the flop output inverter to 2u/4u and the flop output stage to 3u/1.5u. The nominal mismatch is then 0.41 ps (typ), 0.58 ps (slow) and 0.32 ps (fast), and the worst of ten mismatch samples 0.58, 0.77 and 0.39 ps. The XOR input stage went from 0.5u/1u to 1u/2u (about 5 fF on CLK_OUT) to keep the falling-CLK path short, because in the distortion mode CLKX must rise before WIN falls at 0.7 T.
