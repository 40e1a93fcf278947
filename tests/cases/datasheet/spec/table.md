| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model: loop crossover | at least 4 | 4.27 | MHz | slow | 4.27 | 6.02 | met |
| net-charge gain near lock over its large-signal gain | at most 1.25 | 1.3 |  | slow temp=-40 vdd=1.14 | 1.103 | 1.3 | missed |
| pump: worst mismatch of the samples | at most 5 | 5.2 | % | slow sample 1 | 0.7 | 5.2 | missed |
