| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least spare of the tuning range | at least 10 | 10.5 | % | fast | 10.5 | 21.25 | met on the schematic |
| untrimmed rising against falling path delay, worst sample | at most 3 | 2.6 | ps | slow sample 3 | 0.9 | 2.6 | met on the schematic |
| integrated jitter, a model estimate | at most 8 | 4.125 | ps | typ | 4.125 | 4.125 | met on the schematic |
| model_jitter_stretch | at most 6 | 4.125 | ps | typ | 4.125 | 4.125 | met on the schematic (stretch) |
| reference spur at 600 MHz | at most -35 |  | dBc |  |  |  | not measured |
