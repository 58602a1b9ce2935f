# Relock with a weak early pull

## What failed

The model bench at slow gave model_relock 62.94 us against 4 us, while typ and fast met the row. The worst case was an entry 16 codes low. Steps into N = 6 with a band step of 4 or more timed out and went through the FINE count search (3143 to 3147 cycles). Steps into N = 7 to 11 took 252 to 256 cycles.

## Cause

At slow an early REF pulls the ring only about 6 ps a window (6.27 ps in the kept slow run, against 75 ps at typ and 125 ps at fast). A ring 16 codes slow leaves most of its period error as a standing phase. The step-1 walk after a load follows that phase rather than the code, so it runs past the right code and reverses about four codes high. Tracking then starts from a bracket that does not hold the right code, and in eighths of a step it can't reach LOCK before the time-out. The result turns on fractions of a picosecond of pull, so the row passed or failed by the band the pull fell into (see the note "Relock at slow: an early REF pulled about 6 ps").

## Fix

A walk whose first reversal at step 1 lies more than two codes from the loaded code (both codes of the pair) now goes through the logic's own realignment (ALIGN for two REF cycles), holding the code of the reversal. The realignment clears the standing phase and restarts the DVFS time-out. The second walk then starts from step 1, and its first reversal at step 1 starts tracking halfway between the two codes (fraction 4). A walk realigns once per load (fine_realigned), and after the realignment the entry's own fraction is no longer taken. Walks that stay within two codes of the loaded code are unchanged, so exact, drifted and aged entries keep their figures. A reach of one code also cleared the slow case, but it realigned some fresh and drifted steps of the logic bench and added up to 14 cycles to them.

The model's sequencer follows the rule. It reads the reach (walk_reach, 2 codes) from the logic, and fails the parse if the statement that starts the realignment is missing.

## Results

Worst cycles from the N write to LOCK, by `python3 -m model.bench` on the kept model runs of the three corners (inputs from the schematic block runs, which were not rerun). None went through the count search. relock_us is 2.42 us at typ and fast (2.22 before) and 3.42 us at slow (62.94 before), against 4 us.

| corner | pull (ps) | exact | 16 codes off | drift of 154 | aged |
|---|---|---|---|---|---|
| typ | 75.1 | 67 | 121 | 79 | 71 |
| slow | 6.27 | 69 | 171 | 81 | 73 |
| fast | 125.3 | 67 | 121 | 79 | 71 |

With the slow inputs and only the pull changed, the 16-code case gives:

| pull (ps) | 4.0 | 4.5 | 5.0 | 5.5 to 7.0 | 7.5 to 9.0 | 10.0 |
|---|---|---|---|---|---|---|
| worst cycles | 157 | 145 | 139 | 171 | 135 | 151 |

Before the fix the same sweep gave 129 to 192 cycles at 4 to 5 ps and 7.5 to 9 ps, 258 at 6.5 and 7 ps, and the count search (3147 cycles) at 5.5 to 6.27 ps. The worst, 171 cycles (3.42 us), leaves 29 cycles to the row's 200.

The logic bench gives 0 failures and 0 unknown outputs. Its 84 steps to an entry 16 codes off now take up to 143 cycles (124 before), because each pays for one realignment and a second walk. Fresh entries take 63 to 81 cycles and steps after the drift of 154 fine steps up to 99 (92 before). The model with the sequencer tests' figures (60 ps pull, 110 ppm, instant DAC) gives 125 and 129 cycles for 16 codes low and high (119 before), and 173 cycles for 16 codes low with a pull of 2 to 6 ps.

The model carries no noise on the phase, and we have not run the relock bench on the transistors with this logic.
