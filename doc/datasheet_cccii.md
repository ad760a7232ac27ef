# CCCII+ core datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/cccii/report.json`. Do not edit.

The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner.

The extracted figures come from `signoff run signoff/cccii.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at tt. A figure that signoff measures at one bias stands beside the code of that bias only. Signoff passed the whole run (SIGNOFF PASS), so the extracted figures are signed off.

## Figures with a prediction

| Figure | Condition | Predicted | Schematic | Error | Extracted | Extracted at | Limit |
|---|---|---|---|---|---|---|---|
| R_X (kΩ) | code 0, I0 = 1 uA, tt | 20.84 | 20.11 | +3.7 % |  |  |  |
| R_X (kΩ) | code 8, I0 = 9 uA, tt | 4.505 | 4.554 | -1.1 % |  |  |  |
| R_X (kΩ) | code 15, I0 = 16 uA, tt | 3.186 | 3.257 | -2.2 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 0, I0 = 1 uA, tt | 27.25 | 28.46 | -4.3 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 8, I0 = 9 uA, tt | 118.8 | 119.8 | -0.8 % |  |  |  |
| n half, gm3 (1 + η3) (uS) | code 15, I0 = 16 uA, tt | 167.4 | 167.2 | +0.1 % |  |  |  |
| p half, gm4 (uS) | code 0, I0 = 1 uA, tt | 20.75 | 21.45 | -3.3 % |  |  |  |
| p half, gm4 (uS) | code 8, I0 = 9 uA, tt | 103.1 | 102.8 | +0.3 % |  |  |  |
| p half, gm4 (uS) | code 15, I0 = 16 uA, tt | 146.4 | 145.8 | +0.4 % |  |  |  |
| alpha | code 0, I0 = 1 uA, tt | 1 | 0.9965 | +0.3 % | 0.9784 | tt ibias=1u, 3sigma of 30 samples | at least 0.96, at most 1.04 |
| alpha | code 8, I0 = 9 uA, tt | 1 | 0.9961 | +0.4 % |  |  |  |
| alpha | code 15, I0 = 16 uA, tt | 1 | 0.996 | +0.4 % |  |  |  |
| Z output resistance (MΩ) | code 0, I0 = 1 uA, tt | 561.7 | 433.8 | +29.5 % |  |  |  |
| Z output resistance (MΩ) | code 8, I0 = 9 uA, tt | 235.5 | 182 | +29.4 % |  |  |  |
| Z output resistance (MΩ) | code 15, I0 = 16 uA, tt | 118.8 | 105.2 | +13.0 % | 72.13 | ss_hot ibias=16u | at least 15 |
| R_X ratio | code 0 over code 15, tt | 6.541 | 6.173 | +6.0 % | 5.697 | ff_cold | at least 5 |
| supply current (uA) | code 15, I0 = 16 uA, ff_cold | 86.75 | 88.2 | -1.6 % | 88.2 | ff_cold ibias=16u | at most 130 |

## Figures without a prediction

| Figure | Extracted | Extracted at | Limit |
|---|---|---|---|
| input offset, V(X) - V(Y) (mV) | 6.666 | tt ibias=1u, 3sigma of 30 samples | at least -12, at most 12 |
| phase shift of I_Z / V_Y, 10 kHz to 500 kHz (deg) | 0.3914 | ss_hot ibias=1u | at most 1 |
| DC current out of Z over I0, X unloaded | -0.4294 | tt ibias=1u, 3sigma of 30 samples | at least -0.5, at most 0.5 |
| headroom, least V_DS of the Y-branch source and sink, M3, M4 and the Z cascodes (V) | 0.3213 | ss_cold ibias=16u | at least 0.3 |

## DAC step candidates

The size step predicts these figures for other DAC steps with the sized core and buffer held: the R_X ratio between codes 0 and 15, and the largest stable drive of the grounded inductor at the top code. The drives are predicted for the schematic cells, without the layout's parasitics. The specification's step is one row of the table.

| I_lsb (uA) | I0 at the top code (uA) | block supply (uA) | R_X ratio, largest stable drive (kOhm) at tt | R_X ratio, largest stable drive (kOhm) at ss_hot | R_X ratio, largest stable drive (kOhm) at ff_cold |
|---|---|---|---|---|---|
| 0.75 | 12.25 | 140.1 | 5.60, 31.6 | 5.91, 53.5 | 5.27, 21.6 |
| 1 | 16 | 159.8 | 6.58, 20.4 | 6.95, 30.9 | 6.19, 14.7 |
| 1.25 | 19.75 | 179.4 | 7.45, 14.9 | 7.86, 21.7 | 7.00, 11.0 |
| 1.5 | 23.5 | 199.1 | 8.25, 11.9 | no operating point | 7.75, 9.0 |
