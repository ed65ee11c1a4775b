| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | at least 5 | 7.25 | MHz | ss_cold | 7.25 | 16.75 | met on the schematic |
| Stretch: closed-loop bandwidth | at least 8 | 7.25 | MHz | ss_cold | 7.25 | 16.75 | missed on the schematic (stretch) |
| THD at 1 MHz | at most -75 | -70.5 | dBc | ss_co