# esed_sa: reference and clock input

The sense amplifier compares E2 against a reference when E1D rises. Two references failed before the present one.

## Mid-supply reference

The first version took its reference from a self-biased inverter at mid-supply (0.51 V at typ). An sg13_lv_nmos carries about 8 uA/um at a gate voltage of 0.5 V against 400 uA/um at 1.2 V, so with E2 low the reference side needed 400 to 500 ps to pull its node down. An E2 edge arriving 170 ps after E1D still won the decision.

## Inverse of D as reference

We then drove the reference input with the inverse of D from a small inverter. Both inputs now swing fully, and the balance point (84 ps after E1D) is where D crosses that inverter's threshold. Near balance, however, the latch hung. Once D has risen its inverse is at 0 V, the reference input is off, and the node under the reference side can no longer discharge. The latch stayed in a static half-decided state (outa 0.9 V, outb 0.57 V) for over 3 ns, and DEC was set by the NAND latch alone.

## Present design

The reference is 0.70 V from a skewed self-biased inverter (NMOS 0.5u/2u, PMOS 4u/0.3u, about 8 uA), held by a 100 fF cap_cmim. The reference input is always on, so the latch always regenerates. At typ every case down to 10 fs from balance resolved within 0.7 ns (below that the simulator no longer separates the cases). The price is a longer integration. E2 may cross mid-supply this long after E1D and still count as first:

| corner | vref | offset |
|---|---|---|
| typ | 0.70 V | 148 ps |
| slow | 0.69 V | 186 ps |
| fast | 0.73 V | 139 ps |

This offset is common to every mode and is taken up by the DCDL trim, but the dcdl must be shorter than one period by about this much.

## Clock input

E1D comes from a starved dcdl stage with an edge of about 300 ps. With a plain two-inverter buffer the tail fired 113 ps after E1D crossed mid-supply. The first inverter now has a strong NMOS and a weak PMOS (low threshold) and the second a strong PMOS, which brings this to 76 ps. Driving the tail straight from E1D was faster (61 ps) but left the reset devices half on during the decision and slowed regeneration.
