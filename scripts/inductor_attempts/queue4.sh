#!/bin/bash
# Map small R_FF values with AC runs only
set -u
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
for cff in 18 20 22 25; do
    for rff in 20 30 40; do
        python3 study.py G_c${cff}_r${rff}_wn30 --cff $cff --rff-l $rff --buffer bobuf_wn30 --kick-codes "" --sweep-rs ""
    done
done
