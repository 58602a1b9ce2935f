# EIL: REFG fired by a reference held high

## What failed

In the bench case where REF stops high inside a window, REFG rose again 20 ns later, at the opening of the next window, with no REF edge. The ring took an injection that the reference never gave.

## Cause

The REFG flop was cleared only at its slave. Its master still held the armed value captured at the last REF edge, and with REF high the slave stays transparent. When the clear lifted at the next window, the old value passed to REFG.

## Fix

The master keeper of the REFG flop is now a NAND with the clear, so the clear empties both latches. A REF held at either level leaves REFG low.
