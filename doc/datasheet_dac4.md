# 4-bit bias DAC datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/dac4/report.json`. Do not edit.

The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner.

The extracted figures come from `signoff run signoff/dac4.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at tt. A figure that signoff measures at one bias stands beside the code of that bias only. Signoff passed the whole run (SIGNOFF PASS), so the extracted figures are signed off.

## Figures with a prediction

| Figure | Condition | Predicted | Schematic | Error | Extracted | Extracted at | Limit |
|---|---|---|---|---|---|---|---|
| I0 (uA) | code 0, tt | 1 | 1 | -0.0 % |  |  |  |
| I0 (uA) | code 8, tt | 9 | 9 | -0.0 % |  |  |  |
| I0 (uA) | code 15, tt | 16 | 16 | -0.0 % |  |  |  |
| supply current, I_s and IBUF included (uA) | ff_cold | 25 | 24.88 | +0.5 % | 24.92 | ss_hot code=0 | at most 30 |

## Figures without a prediction

| Figure | Extracted | Extracted at | Limit |
|---|---|---|---|
| I0 against I_base + code I_lsb, worst of the 16 codes (%) | 0.003295 | ff_cold code=0 | at least -3, at most 3 |
| step between adjacent codes (I_lsb) | 1 | ff_cold code=13 | at least 0.5, at most 1.5 |
| I0 at codes 0 and 15 under mismatch (%) | -3.128 | tt code=0, 3sigma of 30 samples | at least -5, at most 5 |
| I_s output (uA) | 5 | ff_cold | at least 4.75, at most 5.25 |
| settling of the 7-to-8 step within 1 % (us) | 0.007684 | ss_hot code=7 next=8 | at most 2 |
| settling of the 0-to-15 step within 1 % (us) | 0.01568 | ff_cold code=0 next=15 | at most 2 |
