# Logic: LOR after the EIL's realignment after a miss

## What failed

With the logic bench's plant changed to realign after a missed window as the EIL now does, REF stopped in tracking at N = 6 set LOR 97.7 ns after the first missing edge, against 80 ns (four reference periods). Both stop levels failed at the first of the eight phases. Before the change the worst case over all phases was 55.4 ns.

## Cause

After the first missed window, every window waits for a REF edge with the ring held, and with REF stopped it waits until the EIL's time-out, 30 ns after the window opens. The ring clock stops during each wait. In the failing case TIMEOUT rose 47.7 ns after the first missing edge, and the ring then ran for only 16.6 ns before the next window held it again. At 300 MHz ring_half has a period of 6.7 ns, and the three flops that took TIMEOUT's rising edge into the watchdog needed three of its edges. The same held for the two missed windows in a row, whose CLK_DIV edge passes four flops. LOR came only after the following wait.

## Fix

TIMEOUT now toggles a flop of its own. LOR is the watchdog's flag or the difference between that toggle and its copy in the ring domain, so it rises with TIMEOUT. The ring domain takes the toggle through two flops, sets its flag on the third, and updates its copy one ring_half cycle later, when the flag is already high, so LOR does not glitch on the handover. The REF domain and the STATUS register read the same LOR.

## Results

Logic bench, REF stopped high and low at eight phases in tracking at N = 12 and 6 (Icarus, behavioural plant):

| figure | before the EIL change | EIL change, old watchdog | EIL change, this watchdog |
|---|---|---|---|
| lor_delay_ns_max | 55.4 | 97.7 | 48.8 |
| lor_clear_ns_max | 116.1 | 114.4 | 117.7 |
