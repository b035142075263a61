| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale step settles to 0.5 LSB after the clock crossing | at most 1.6 | 1.1437 | ns | ss_cold temp=85 | 1.0194 | 1.1437 | met |
| LSB current from the full-scale differential span, 62.5 uA within 5% | at least 59.375, at most 65.625 | 62.94 | uA | ff_hot | 62.94 | 63.19 | met |
| Model, SFDR at 25/64 fs, 5th percentile of 200 mismatch draws | at least 45 | 46.64 | dB | ss_cold sample 2 | 46.64 | 46.93 | met (stretch) |
| Self-checking bench of the calibration logic, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| SFDR at 25/64 fs after calibration | at least 40 | 44.1 | dB | ss_cold | 44.1 | 45.2 | met |
| proof_model_dnl | at most 0.1 | 0.0123 | LSB | tt | 0.0123 | 0.0123 | met |
| Settled differential output of the unit MUX and the latch in every state | at least 0.35, at most 0.45 | 0.3861 | V | ss_cold temp=-40 | 0.3861 | 0.4122 | met |
| Current of the off switches as a share of full scale | at most 1 | 0.6491 | % | ff_hot | 0.6491 | 0.6491 | met |
