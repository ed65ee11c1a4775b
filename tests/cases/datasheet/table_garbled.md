| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | at least 5 | 7.25 | MHz | ss_cold | 7.25 | 16.75 | met on the schematic |
| Stretch: closed-loop bandwidth | at least 8 | 7.25 | ss_cold | 7.25 | 16.75 | missed on the schematic (stretch) |
| THD at 1 MHz | at most -75 | -70.5 | dBc | ss_cold | -95.25 | -70.5 | missed on the schematic |
| Gain error of each code \| 100 kHz | at least -0.3, at most 0.3 | 0.06 | dB | tt code=3 | -0.01 | 0.06 | met on the schematic |
| Power at idle | at most 2.5 |  | mW |  |  |  | not measured |
