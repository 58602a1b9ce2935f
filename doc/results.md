# Results

Written by `scripts/datasheet_table.py` (`make datasheet`) from spec/table.md and spec/values.csv of `signoff run signoff/reatick.toml`, whole CI run of commit 21c4a2b. Do not edit.

Every corner column holds the worst sample of that corner. A model row is the phase-domain model fed by block runs of the netlist named.

| row | requirement | limit | typ | slow | fast | status | source |
|---|---|---|---|---|---|---|---|
| dco_range | least spare of the whole tuning range below 300 MHz and above 600 MHz, in percent of that range | at least 10 % | 18.6 % | 15.5 % | 10.3 % | met on the schematic | DCO bench, schematic |
| dco_fine_spare | least spare of the fine code at either end, every N from 6 to 12 in its chosen band, in percent of the fine range | at least 10 % | 29.0 % | 28.9 % | 25.7 % | met on the schematic | DCO bench, schematic |
| dco_fine_step | shift of the injected edge from one fine step held for twelve cycles at 600 MHz | at most 3 ps | 2.16 ps | 1.71 ps | 2.57 ps | met on the schematic | DCO bench, schematic |
| dco_half_period | shortest half-period with the reference stopped or injection gated mid-cycle, in percent of the period | at least 40 % | 45.2 % | 46.1 % | 44.0 % | met on the schematic | DCO bench, schematic |
| esed_mismatch | untrimmed delay difference between the rising path (EN_Dist low) and the falling path (EN_Dist high), worst sample | at most 3 ps | 0.580 ps | 0.870 ps | 0.370 ps | met on the schematic | ESED bench, schematic |
| loop_lock_typ | lock flag held, N output cycles in every reference period and frequency decisions of both signs over the last 20 reference cycles | at least 1 | 1 |  |  | met on the schematic | loop bench, schematic |
| loop_lock | as loop_lock_typ, at every corner | at least 1 | 1 | 1 | 1 | met on the schematic | loop bench, schematic |
| loop_distortion | magnitude of the period after injection less the mean period, after trim, 600 MHz, N = 12 | at most 8 ps | 6.00 ps | 4.41 ps | 2.57 ps | met on the schematic | loop bench, schematic |
| loop_spur | reference spur at 600 MHz from the run's edge times | at most -35 dBc | -51.2 dBc | -52.9 dBc | -51.8 dBc | met on the schematic | loop bench, schematic |
| loop_spur_stretch | reference spur at 600 MHz from the run's edge times (stretch) | at most -45 dBc | -51.2 dBc | -52.9 dBc | -51.8 dBc | met on the schematic (stretch) | loop bench, schematic |
| loop_power | supply power of the whole IP at 600 MHz | at most 12 mW | 1.80 mW |  |  | met on the schematic | loop bench, schematic |
| model_agreement | model against transistors on the settling after a step of N, in percent of the transistor figure | at most 20 % |  |  |  | not measured | loop bench |
| model_jitter | integrated jitter from 10 kHz to 25 MHz at 600 MHz, a model estimate | at most 8 ps | 6.20 ps |  |  | met on the schematic | model bench, model on schematic block runs |
| model_jitter_stretch | integrated jitter from 10 kHz to 25 MHz at 600 MHz, a model estimate (stretch) | at most 6 ps | 6.20 ps |  |  | missed on the schematic (stretch) | model bench, model on schematic block runs |
| model_relock | relock after any step of N from a preloaded code | at most 4 us | 2.42 us | 3.14 us | 2.42 us | met on the schematic | model bench, model on schematic block runs |
| model_lor | loss of reference flagged, in reference periods | at most 4 periods | 3.50 periods | 3.50 periods | 3.50 periods | met on the schematic | model bench, model on schematic block runs |
| model_hp_corner | ring-noise high-pass corner of the simulated jitter sequence against the closed-form realigned-jitter analysis | at most 10 % | 5.18 % | 5.18 % | 5.18 % | met on the schematic | model bench, model on schematic block runs |
| model_tracking_bw | bandwidth of the bang-bang tracking loops | at most 1 MHz | 0.199 MHz | 0.174 MHz | 0.228 MHz | met on the schematic | model bench, model on schematic block runs |
| logic_bench | failed checks of the self-checking bench closed around the model | at most 0 | 0 |  |  | met | logic bench, RTL in Icarus |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  |  | met | logic bench, RTL in Icarus |
| flow_routed | routing, DRC and antenna violations of the routed logic | at most 0 | 0 |  |  | met | OpenROAD flow, configured |
| flow_setup_slow |  | at least 0 ns | -0.642 ns |  |  | missed | OpenROAD flow, configured |
| flow_hold_slow |  | at least 0 ns | 0.191 ns |  |  | met | OpenROAD flow, configured |
| flow_setup_fast |  | at least 0 ns | 1.17 ns |  |  | met | OpenROAD flow, configured |
| flow_hold_fast |  | at least 0 ns | 0.0500 ns |  |  | met | OpenROAD flow, configured |
| esed_code_error | frequency error of the code table's N = 12 entry, whole core, injection gated | -0.200 to 0.200 % | 0.0180 % | -0.00900 % | -0.0130 % | met on the schematic (stretch) | ESED design bench, schematic |
