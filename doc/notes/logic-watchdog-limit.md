# Logic: loss-of-reference watchdog stuck high after reset

## What failed

LOR rose two REF cycles after reset in every bench case and never cleared, even with REF running.

## Cause

The gap limit is twice the last REF period plus two ring_half cycles. The last period resets to 255, so that no gap counts before a period has been measured. The limit was held in 9 bits, and 2 x 255 + 2 = 512 wrapped to 0. Every count then exceeded the limit, and since a period was taken as the last period only when it was within the limit, the limit stayed at 0.

## Fix

- The limit has 10 bits.
- Every measured period that did not saturate the counter becomes the last period, long or not. A ring that slowed while REF was gone therefore still finds four clean periods once REF returns, and LOR clears.

## Also seen

The bench's preloaded-in-lock cases first started the plant's ring at an arbitrary phase to REF. The first two windows missed, and the in-tracking rule set LOR at once. The plant now starts those cases with the ring's edge on a REF edge, as the loop bench's preset does.
