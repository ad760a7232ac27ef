# CCCII+ core datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/cccii/report.json`. Do not edit.

The predictions come from `bin/cisizer size`, the schematic figures from `bin/cisizer check`, and the extracted figures from `signoff run signoff/cccii.toml` on the drawn layout. Each error is that of the prediction against the figure to its left, in percent of that figure.

Signoff gives the extracted figures at the corner named beside each, which is the worst corner of its row, and its verdict is PASS.

| Figure | Condition | Predicted | Schematic | Error | Extracted | Error |
|---|---|---|---|---|---|---|
| R_X (kΩ) | code 0, I0 = 1 uA, tt | 20.82 | 20 | +4.1 % | not measured |  |
| R_X (kΩ) | code 8, I0 = 13 uA, tt | 3.593 | 3.634 | -1.1 % | not measured |  |
| R_X (kΩ) | code 15, I0 = 23.5 uA, tt | 2.549 | 2.604 | -2.1 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 0, I0 = 1 uA, tt | 27.28 | 28.61 | -4.6 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 8, I0 = 13 uA, tt | 148.4 | 149.3 | -0.6 % | not measured |  |
| n half, gm3 (1 + η3) (uS) | code 15, I0 = 23.5 uA, tt | 209.3 | 208.9 | +0.2 % | not measured |  |
| p half, gm4 (uS) | code 0, I0 = 1 uA, tt | 20.75 | 21.56 | -3.8 % | not measured |  |
| p half, gm4 (uS) | code 8, I0 = 13 uA, tt | 129.9 | 129.6 | +0.2 % | not measured |  |
| p half, gm4 (uS) | code 15, I0 = 23.5 uA, tt | 183.1 | 183.3 | -0.1 % | not measured |  |
| alpha | code 0, I0 = 1 uA, tt | 1 | 0.9968 | +0.3 % | 0.9811 (tt ibias=1u, 3sigma of 30 samples) | +1.9 % |
| alpha | code 8, I0 = 13 uA, tt | 1 | 0.9963 | +0.4 % | not measured |  |
| alpha | code 15, I0 = 23.5 uA, tt | 1 | 0.9962 | +0.4 % | not measured |  |
| Z output resistance (MΩ) | code 0, I0 = 1 uA, tt | 537.2 | 473.8 | +13.4 % | not measured |  |
| Z output resistance (MΩ) | code 8, I0 = 13 uA, tt | 188.9 | 159.8 | +18.2 % | not measured |  |
| Z output resistance (MΩ) | code 15, I0 = 23.5 uA, tt | 88.44 | 85.57 | +3.4 % | 58.99 (ss_hot ibias=23.5u) | +49.9 % |
| R_X ratio | code 0 over code 15, tt | 8.168 | 7.68 | +6.4 % | 7.083 (ff_cold) | +15.3 % |
| supply current (uA) | I0 = 23.5 uA; predicted from the branch currents, simulated at ff_cold | 118.6 | 120.2 | -1.3 % | 120.2 (ff_cold ibias=23.5u) | -1.3 % |
