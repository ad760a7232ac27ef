# CCCII+ core datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/cccii/report.json`. Do not edit.

The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner.

The extracted figures come from `signoff run signoff/cccii.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at tt. A figure that signoff measures at one bias stands beside the code of that bias only. Signoff passed the whole run (SIGNOFF PASS), so the extracted figures are signed off.

## Figures with a prediction

| Figure | Condition | Predicted | Schematic | Error | Extracted | Extracted at | Limit |
|---|---|---|---|---|---|---|---|
| R_X (kΩ) | code 0, I0 = 1 uA, tt | 20.82 | 20 | +4.1 % |  |  |  |
| R_X (kΩ) | code 8, I0 = 13 uA, tt | 3.593 | 3.634 | -1.1 % |  |  |  |
| R_X (kΩ) | code 15, I0 = 23.5 uA, tt | 2.549 | 2.604 | -2.1 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 0, I0 = 1 uA, tt | 27.28 | 28.61 | -4.6 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 8, I0 = 13 uA, tt | 148.4 | 149.3 | -0.6 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 15, I0 = 23.5 uA, tt | 209.3 | 208.9 | +0.2 % |  |  |  |
| p half, gm4 (uS) | code 0, I0 = 1 uA, tt | 20.75 | 21.56 | -3.8 % |  |  |  |
| p half, gm4 (uS) | code 8, I0 = 13 uA, tt | 129.9 | 129.6 | +0.2 % |  |  |  |
| p half, gm4 (uS) | code 15, I0 = 23.5 uA, tt | 183.1 | 183.3 | -0.1 % |  |  |  |
| alpha | code 0, I0 = 1 uA, tt | 1 | 0.9968 | +0.3 % | 0.9811 | tt ibias=1u, 3sigma of 30 samples | at least 0.96, at most 1.04 |
| alpha | code 8, I0 = 13 uA, tt | 1 | 0.9963 | +0.4 % |  |  |  |
| alpha | code 15, I0 = 23.5 uA, tt | 1 | 0.9962 | +0.4 % |  |  |  |
| Z output resistance (MΩ) | code 0, I0 = 1 uA, tt | 537.2 | 473.8 | +13.4 % |  |  |  |
| Z output resistance (MΩ) | code 8, I0 = 13 uA, tt | 188.9 | 159.8 | +18.2 % |  |  |  |
| Z output resistance (MΩ) | code 15, I0 = 23.5 uA, tt | 88.44 | 85.57 | +3.4 % | 58.99 | ss_hot ibias=23.5u | at least 15 |
| R_X ratio | code 0 over code 15, tt | 8.168 | 7.68 | +6.4 % | 7.083 | ff_cold | at least 5 |
| supply current (uA) | code 15, I0 = 23.5 uA, ff_cold | 118.6 | 120.2 | -1.3 % | 120.2 | ff_cold ibias=23.5u | at most 130 |

## Figures without a prediction

| Figure | Extracted | Extracted at | Limit |
|---|---|---|---|
| input offset, V(X) - V(Y) (mV) | 9.275 | tt ibias=1u, 3sigma of 30 samples | at least -12, at most 12 |
| phase shift of I_Z / V_Y, 10 kHz to 500 kHz (deg) | 0.3511 | ss_hot ibias=23.5u | at most 1 |
| DC current out of Z over I0, X unloaded | 0.3194 | tt ibias=1u, 3sigma of 30 samples | at least -0.5, at most 0.5 |
| headroom, least V_DS of the Y-branch source and sink, M3, M4 and the Z cascodes (V) | 0.3215 | ss_cold ibias=23.5u | at least 0.3 |
