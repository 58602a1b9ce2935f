# Logic: d_cosim port wider than 32 bits

We first gave `reatick_loop_cosim` one 39-bit output vector. ngspice then ran without end at the first output change and had to be killed. A 40-bit test module showed the same, while a 32-bit and an 8-bit output on one module worked and kept their bit order.

The Icarus shim of d_cosim keeps each port value in one 32-bit word and walks the bits with a 32-bit mask, so a wider port never finishes. We split the outputs into `CODES[30:0]` and `FLAGS[7:0]`. Icarus keeps the declared port order, so two vectors are safe there.

Note that the shim ties the first node of a vector to its most significant bit.
