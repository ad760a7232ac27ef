#!/bin/bash
# Run the first set of attempts one after another
set -u
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
python3 study.py A1x --cff 15 --rff-l 98 --buffer bobuf_wn30 --phase-codes "" --kick-codes "" --sweep-rs 17.5,20
python3 study.py A2 --cff 15 --rff-l 0 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A3 --cff 18 --rff-l 98 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A4 --cff 15 --rff-l 196 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A5 --cff 15 --rff-l 49 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 study.py A6 --cff 15 --rff-l 98 --buffer bobuf_wn20 --sweep-rs 10,12.5,15,17.5,20,22
