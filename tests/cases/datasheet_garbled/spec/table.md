| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandpass f0 at the calibrated code | at least 19.2, at most 20.8 | 19.55 | MHz | ss_cold | 19.55 | 20.12 | met on the schematic |
| Bandpass Q after calibration | at least 0.8, at most 1.2 | 1.063 |  | ss_hot | 0.976 | 1.063 | met on the schematic |
| Bandpass f0 at the reset code, before calibration | no limit | 21.71 | MHz | ff_cold | 12.9 | 21.71 | measured on the schematic (stretch) |
| Final search decision from the model's code is correct (1) | at least 1 |  |  |  |  |  | not measured |
| Lowpass THD, 100 mVpp differential at 2 MHz | at most 2 | 0.2 | % | ss_cold | 0.12 | 0.2 | met on the schematic |
| f0 sigma over mean at the calibrated code, mismatch | at most 0.01 | 0.0106 |  | tt, sigma/mean of 2 samples | 0.0106 | 0.0106 | missed on the schematic (stretch) |
| Bandpass Q at the calibrated code, each mismatch sample | at least 0.8, at most 1.2 | 1.07 |  | tt sample 1 | 0.94 | 1.07 | met on the schematic |
