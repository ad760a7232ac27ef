# balanced buffer datasheet

Made by `bin/cisizer report -predictions build/predictions.tcl -results build/check/results.tcl -signoff build/signoff/bobuf/report.json`. Do not edit.

The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner.

The extracted figures come from `signoff run signoff/bobuf.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at tt. A figure that signoff measures at one bias stands beside the code of that bias only. Signoff passed the whole run (SIGNOFF PASS), so the extracted figures are signed off.

## Figures with a prediction

| Figure | Condition | Predicted | Schematic | Error | Extracted | Extracted at | Limit |
|---|---|---|---|---|---|---|---|
| W+ gain | tt | 0.9948 | 0.9954 | -0.1 % | 0.9956 | ff_cold | at least 0.98, at most 1.01 |
| W- gain | tt | -0.9993 | -0.9992 | +0.0 % | -0.9932 | tt, 3sigma of 30 samples | at least -1.02, at most -0.98 |
| W+ pair gm (uS) | tt | 101.7 | 102.4 | -0.6 % |  |  |  |
| W- feedback pair gm (uS) | tt | 33.62 | 32.42 | +3.7 % |  |  |  |
| W+ offset from VCM (mV) | tt | -1.805 | -1.635 | +10.4 % | -5.923 | tt, 3sigma of 30 samples | at least -10, at most 10 |
| W- offset from VCM (mV) | tt | -1.153 | -0.1784 | +546.5 % | 5.231 | tt, 3sigma of 30 samples | at least -10, at most 10 |
| -3 dB bandwidth (MHz) | W+ 1 pF, tt | 17.42 | 17.94 | -2.9 % | 14.01 | ss_hot cload=1p | at least 12 |
| -3 dB bandwidth (MHz) | W- 1 pF, tt | 45.54 | 47.02 | -3.1 % | 35.67 | ss_hot cload=1p | at least 12 |
| -3 dB bandwidth (MHz) | W- 0.7 pF, tt | 51.89 | 55.5 | -6.5 % | 41.33 | ss_hot cload=0.7p | at least 30 |
| supply current (uA) | ff_cold | 48 | 49.23 | -2.5 % | 49.28 | ff_cold | at most 50 |

## Figures without a prediction

| Figure | Extracted | Extracted at | Limit |
|---|---|---|---|
| W- gain error from IN = VCM to VCM ± 0.3 V (%) | -1.436 | ff_cold swing=0.3 | at least -2, at most 2 |
