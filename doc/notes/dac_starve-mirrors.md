# dac_starve: mirror errors, ladder weights and sum headroom

Three faults showed up in the DC sweeps of the DAC (bias, DAC and a probe device copying VBN), in this order.

## NMOS mirrors in weak inversion

The first units were 2/2 um. An NMOS copy of a diode at 0.3 uA gave 0.32 uA at 0.3 V drain and 0.44 uA at 0.9 V, and a 34 um device carried three times the current of 17 parallel 2 um devices at the same gate voltage. Each NMOS stage of the band chain therefore gained about 1.2 instead of 1, and the gain fell as the PMOS diode loads dropped with current, which compressed the band ratio from the designed 5.1 to 3.5. PMOS devices of the same size moved by under 2% over the same range.

We kept every unit at one geometry and drew the NMOS units at 1/8 um, which brings the drain dependence down to about 10% over 0.6 V. The code-independent part only scales the whole range, and the remaining compression is taken up in the band ratios, which are set from the measured frequencies rather than from the device ratios.

## Ladder weights

The fine ladder first had two units in each leg and one in each series element. That is the R-2R arrangement read the wrong way round: a leg must have half the conductance of a series element. Each bit weighed four times the next, so FINE 512 moved the frequency by 7.3% and FINE 256 by 1.4%. Legs are now one unit and series elements two.

## Ladder against the sum node

An NMOS ladder fed the PMOS sum diode (ps). At the top bands ps fell to 0.29 V, below the ladder nodes at 0.6 V, and the fine code lowered the current. Even with ps higher, DIBL in the NMOS legs made the legs with the larger drain voltage take more than their share.

The ladder is now PMOS, gated from a stack that holds its nodes about 0.35 V below VDD, and it feeds a wide NMOS sum diode near 0.25 V, so every leg stays saturated towards the sum and the dump. The sum is copied to the PMOS lines through cascoded NMOS mirrors whose cascode gate comes from a diode stacked on the sum diode, which holds the copy's drain at the sum diode's voltage. FINE is now linear within 2% of its span (FINE 512 gives 0.50 to 0.53 of the span) at every band.
