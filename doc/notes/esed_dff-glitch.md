# esed_dff: output glitch with D low

The flop is a TSPC with an inverter on its output. In the usual form the output stack has the clocked NMOS on top (qb, clock, n2, ground). With D low and Q low, every rising CLKX turns that device on while n2 is still precharged high, so qb discharges until the second stage has pulled n2 down. At typ qb dipped to 0.64 V and Q rose by 34 mV on every cycle. This is the normal state of both flops for all but two edges of a reference period, and a larger glitch on E1 would reach the dcdl and clock the sense amplifier.

We swapped the stack (qb, n2, clock, ground), so the middle node stays charged while the clock is low, and widened the second-stage devices to 2 um, so n2 falls sooner. With the final sizes (output stage 3u/1.5u, output inverter 2u/4u) the ESED bench gives, between windows:

| corner | lowest qb | highest E1 | highest E2 |
|---|---|---|---|
| typ | 0.94 V | 8 mV | 10 mV |
| slow | 0.89 V | 8 mV | 10 mV |
| fast | 0.97 V | 9 mV | 13 mV |
