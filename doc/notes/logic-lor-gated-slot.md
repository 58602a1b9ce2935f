# Logic: REF lost in a gated slot or in a DVFS load

## What failed

Two new logic bench cases showed the faults on the logic of commit 2b05b71 (Icarus, behavioural plant):

- REF stopped high and low just after the REF fall that gates the calibration slot of tracking, at N = 12 and 6. LOR never rose in any of the eight cases, and LOCK stayed high.
- REF stopped for 300 ns in one cycle of a write of N = 8 at N = 12, for each of the 42 cycles from the write to the end of its realignment. In 39 cases (cycles 0 to 38) LOCK did not return within 2500 cycles. In 35 of them register 0 still read 12 with N_ERROR low, and in the other four N read 8.

## Cause

- The watchdog used its gap count only outside tracking. In tracking it waited for two missed windows or TIMEOUT. With REF gone the REF domain stops, here with GATE high, so every later window is gated. A gated window neither misses nor waits for REF, and neither event came.
- LOR put the sequencer in HOLD and dropped the DVFS load. The target's codes were already in the DACs, but N was still 12. Once LOR cleared, HOLD ran the final count at N = 12 on N = 8's codes, and every search after it moved the entry of N = 12.

## Fix

- The gap count sets LOR in every state. The ring holds in the EIL's waits only slow the count, and TIMEOUT and the two misses still cover the ungated windows.
- Once the REF domain sees LOR it drops its step, so no code or entry moves, and a write of N is refused with STATUS bit 5. A load that LOR interrupts goes on where it stood after LOR clears.
- With that alone, REF stopped in load cycles 36 to 38 still failed. The two REF falls that the synchroniser lets through after REF returns finished the load and raised ALIGN, but LOR gated that realignment, so the divider kept N = 12. The final count then ran at the wrong N and took FINE to 1022. Every way out of HOLD but the resumed load now realigns before it counts.
- A gap limit of twice the last period plus one was tried, to bring the gated case further under four periods. It raised LOR with REF running in 8 cases, after DVFS steps and missed windows, and a second time in 2 load cases, because a period in which the EIL held the ring is counted short. The limit stays at twice the last period plus two.

## Also seen

The bench's swept cases took their REF phase, frequency error and stop phase from a genvar expression on a port. Icarus 13 evaluated every such expression at the sweep's first value, so the 48 realignment cases ran at one phase and one frequency error, and the 32 LOR cases in tracking stopped REF 0.37 ns after a fall. The sweeps now go through localparams. On the old logic every old case passed at its real phase, and the worst LOR delay of those cases rose from 48.8 to 58.8 ns, with REF stopped high in an ungated window at N = 12.

## Results

Logic bench (Icarus, behavioural plant). The first column is the logic of 2b05b71 with the new bench, and the second is `signoff sim signoff/reatick.toml logic` on 1867075.

| figure | old logic | this logic |
|---|---|---|
| failures over 235 cases | 129 | 0 |
| LOR in the calibration slot, N = 12 and N = 6 | never | 46.9 and 65.9 ns |
| LOR in a DVFS load, worst of 42 cycles | 66.8 ns | 66.8 ns |
| lor_delay_ns_max | 66.8 ns | 66.8 ns |
| lor_clear_ns_max | 117.7 ns | 117.7 ns |

The model's loss of reference was brought to the same rules. Its gated window gives 3.5 reference periods at N = 6 and 7, counted from the first missing edge as in the logic bench, and model_lor read 3.50 at typ, slow and fast in the whole CI run of a9fda9e.
