# ring_stage: starve width and the top of the slow range

## What failed

At the slow corner the whole core with injection gated reached only 608 MHz at band 31, FINE 1023, against about 650 MHz needed for the 10% range spare. The DAC's ring leg had 0.14 V across its output cascode there (VBP 0.38 V, cascode source 0.24 V), because the 8 um VBP diode ran at the same current density as the ring's 16 um starve devices.

## What we tried

- A cascode gate diode four times as wide lowered the cascode source to 0.18 V and left 0.21 V across the cascode. The core then ran slower (594 MHz), because the copy below the cascode lost current with its drain 80 mV under the sum diode's.
- Starve devices twice as wide in ring_stage (PMOS 32 um, NMOS 16 um), with the DAC's VBP diode, VBN copy and VBN diode doubled to keep the ring current per DAC current. VBP rose to 0.51 V, the cascode kept 0.26 V, and the core reached 661 MHz.

## Fix

We kept the second. Each figure is from one transient of the whole core (every leaf in transistors, schematic) at band 31, FINE 1023, slow corner. The dco bench (`signoff sim`, schematic) then gave 149.2 to 660.9 MHz at slow, 166.9 to 840.9 MHz at typ and 197.6 to 1102 MHz at fast.

The mux and the EIL replicas still take VBP and VBN with their first-cut widths, so at a given ring current they now carry half their former current. Their starve devices must double as well (inj_mux 72 um and 36 um, EIL replicas 32 um and 16 um) to keep their delay ratio to the ring stages. The DCDL leg of the DAC is unchanged, so the dcdl still gets its first-cut current, but its stages no longer match the wider ring starve devices.
