#!/bin/bash
# Run the second set of attempts once the first set is done
set -u
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
while ! grep -q "attempt A6: .* wrote" results/queue1.log; do sleep 5; done
python3 study.py A1p --cff 15 --rff-l 98 --buffer bobuf_wn30 --kick-codes "" --sweep-rs ""
python3 study.py A7 --cff 20 --rff-l 98 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A8 --cff 18 --rff-l 196 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A9 --cff 18 --rff-l 98 --buffer bobuf_wn25 --sweep-rs 10,12.5,15,17.5,20,22
