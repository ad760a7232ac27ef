#!/bin/bash
# Map the phase and the resonance over C_FF and R_FF with AC runs only
set -u
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
while ! grep -q "attempt A9: .* wrote" results/queue2.log; do sleep 5; done
for cff in 15 18 20 22 25; do
    for rff in 49 98 147 196; do
        python3 study.py G_c${cff}_r${rff}_wn30 --cff $cff --rff-l $rff --buffer bobuf_wn30 --kick-codes "" --sweep-rs ""
    done
done
for buffer in wn25 wn32; do
    for cff in 18 20; do
        python3 study.py G_c${cff}_r98_$buffer --cff $cff --rff-l 98 --buffer bobuf_$buffer --kick-codes "" --sweep-rs ""
    done
done
