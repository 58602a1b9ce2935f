# ESED front end: checks the first drawing failed

## Latch-up reach in the sense amplifier

The kit's DRC deck reported LU.a and LU.b in esed_sa: the first drawing had its well taps at the left end alone, and the reference devices at x = 22.6 lay more than 20 um from them. A second N-well tap and two more substrate taps were added (at x = 6.0, 9.6 and 13.2 in the committed cell).

## Metal2 area of a port stub

Once port tracks reached only the side the top cell uses, the flop's Q track ran from its last pin to the cell edge, 0.70 um, which is 0.139 um2 against the 0.144 um2 minimum (M2.d). Every track is now at least 0.75 um long.

## Wire estimates in the schematic

LVS refused the schematics, because their wire estimates are ideal capacitors that can't be drawn. The configuration compares each cell with its xschem netlist less the Cw capacitors (`build/lvs/`), and the schematics keep the estimates for the models configuration.
