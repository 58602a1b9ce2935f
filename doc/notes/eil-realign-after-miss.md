# EIL: early injection after a missed window

## What failed

In the last whole CI run the DCO bench gave a shortest half-period of 27.6% at fast (schematic). At N = 6 the window after a stop of the reference missed, and the next REF edge was injected 0.41 ns (0.12 T) ahead of the ring's own edge. MX was high for 38.8% of the period, and CLKO for 27.6%.

## Cause

A window without a REF edge holds the ring with MX high until the close timer, because it waits for a late REF. The ring then runs about half a period late against the reference. The next REF edge comes on its own schedule, so it arrives well ahead of the ring's edge. REF is low when the window opens, so the edge is accepted, waits for `arm` and fires at the earliest point that `arm` allows, which at N = 6 and fast is 0.12 T early.

CLKO lost about 1.7 times as much of its half-period as MX did. The injected MX edge overtook the ring's own edge still in flight (CLK_OUT had crossed VDD/2 only 50 ps before MX fell), so the stages after MX switched from a partial swing.

## Fix

A latch `lost` is set when a window closes without REFG, on the timer or on the time-out, and it is cleared by the next REFG. While it is set:

- The REF-low latch is enabled by `enr`, which is `en` and `t1`. `t1` is the first stage of the close timer. It rises 0.28 to 0.3 T after CLK_OUT rises, past the ring's own edge. A REF edge that rises before `t1` fires nothing, and the ring waits with MX high for the next REF edge, which it takes. This realigns the ring to REF with one long half-period.
- The timer does not close the window, because `tmo` is now a NOR3 of `t2`, ALIGN and `lost`. The wait ends with the next REF edge or with the time-out.

While `lost` is low, `enr` follows `en`, which is static during a window. The REF-low latch and the fire path keep their timing, so normal windows and the capture range are unchanged.

The timer now also runs under ALIGN, because a realignment after a time-out needs `t1`. ALIGN still holds `tmo` low.

We first applied the same rule to every window under ALIGN. A realignment from lock then ignored its REF edge, which always comes ahead of the ring's own edge, and waited for the following one. The bench holds ALIGN over one REF edge, so the realignment failed and the following capture cases ran on a ring out of phase. The logic holds ALIGN for two REF cycles and would have realigned one period late. ALIGN alone therefore does not enable the rule.

The NOR3 and the gates on `t1` slow the close. In a missed window SEL now falls 2.0 ns after CLK_OUT rises at fast and N = 6 (1.83 ns before), and 1.26 ns (0.76 T) after it at typ and N = 12, so the late side of the capture range is wider than before.

## What the logic sees

- The window after a miss can stay open for up to one more reference period, and it reports no MISS once it injects. Its ESED decision comes from a realigned ring and should be blanked like the window after a realignment.
- With REF stopped, every window after the first miss ends in the time-out (26 to 34 ns), and TIMEOUT rises.
- `lost` is not reset at power-up. A first window with `lost` set only waits for a REF edge after `t1`.

## Results

Every figure comes from the schematic. The injection part of the DCO bench (default case list) was run alone, one deck for each corner and N, at the codes and free-running rates that the tuning part chose in the last whole CI run.

| corner | N | shortest half-period | node | same cases before |
|---|---|---|---|---|
| typ | 12 | 45.8% | R1 | |
| typ | 6 | 45.1% | R1 | 46.9% over both N |
| slow | 12 | 46.9% | R1 | |
| slow | 6 | 46.2% | R1 | 47.3% over both N |
| fast | 12 | 45.4% | R1 | |
| fast | 6 | 44.2% | CLKO, the first period after a time-out | 27.6% over both N |

The stop-low case at N = 6 now ends in the time-out. REF falls inside the window that follows the miss, before `t1`, and then stays low for a whole window, so the ring waits 26 ns (fast) and restarts free. The next window is still `lost` and takes the returning REF edge.

The whole DCO bench (`signoff sim`, schematic) then gave a shortest half-period of 45.25% at typ and 44.25% at fast on commit 28e7b6b, and 46.15% at slow on 6d7b9bf.

The injected-against-gated window deck of the ESED bench (typ, N = 12, run alone from a copy of its procedure) injected and gated the same windows with both EILs. The injected windows moved against the gated one by -0.03, +0.06 and +0.10 ps (DIST 0, 12, 23), against -0.06, +0.01 and 0.00 ps with the EIL before the change.
