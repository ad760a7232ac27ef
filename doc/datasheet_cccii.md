# CCCII+ core datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/cccii/report.json`. Do not edit.

The predictions come from `bin/cisizer size`, the schematic figures from `bin/cisizer check`, and the extracted figures from `signoff run signoff/cccii.toml` on the drawn layout. Each error is that of the prediction against the figure to its left, in percent of that figure.

Signoff gives the extracted figures at the corner named beside each, which is the worst corner of its row, and its verdict is PASS.

| Figure | Condition | Predicted | Schematic | Error | Extracted | Error |
|---|---|---|---|---|---|---|
| R_X (kΩ) | code 0, I0 = 1 uA, tt | 20.66 | 20 | +3.3 % | not measured |  |
| R_X (kΩ) | code 8, I0 = 13 uA, tt | 3.562 | 3.634 | -2.0 % | not measured |  |
| R_X (kΩ) | code 15, I0 = 23.5 uA, tt | 2.501 | 2.604 | -4.0 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 0, I0 = 1 uA, tt | 27.63 | 28.61 | -3.4 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 8, I0 = 13 uA, tt | 149.5 | 149.3 | +0.2 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 15, I0 = 23.5 uA, tt | 211.7 | 208.9 | +1.3 % | not measured |  |
| p half, gm4 (uS) | code 0, I0 = 1 uA, tt | 20.78 | 21.56 | -3.6 % | not measured |  |
| p half, gm4 (uS) | code 8, I0 = 13 uA, tt | 131.2 | 129.6 | +1.2 % | not measured |  |
| p half, gm4 (uS) | code 15, I0 = 23.5 uA, tt | 188.2 | 183.3 | +2.7 % | not measured |  |
| alpha | code 0, I0 = 1 uA, tt | 1 | 0.9968 | +0.3 % | 0.9811 (tt ibias=1u, 3sigma of 30 samples) | +1.9 % |
| alpha | code 8, I0 = 13 uA, tt | 1 | 0.9963 | +0.4 % | not measured |  |
| alpha | code 15, I0 = 23.5 uA, tt | 1 | 0.9962 | +0.4 % | not measured |  |
| R_X ratio | code 0 over code 15, tt | 8.261 | 7.68 | +7.6 % | 7.083 (ff_cold) | +16.6 % |
| Z output resistance (MΩ) | I0 = 23.5 uA, tt | 364.5 | 85.57 | +326.0 % | 58.99 (ss_hot ibias=23.5u) | +517.9 % |
| supply current (uA) | I0 = 23.5 uA, ff_cold | 118.6 | 120.2 | -1.3 % | 120.2 (ff_cold ibias=23.5u) | -1.3 % |
