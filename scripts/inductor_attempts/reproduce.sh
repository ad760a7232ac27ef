#!/bin/bash
# Reproduce attempt A1, the adopted point: size, netlist, benches, summary
set -eu
here=$(cd "$(dirname "$0")" && pwd)
cd "$here"
mkdir -p cells results
export PDK=ihp-sg13g2

# Size the core for the 1 uA step
[ -d repo ] || git clone -q "$here/../.." repo
echo "reproduce: sizing in $here/repo"
sed -i -E 's/^(    i_lsb_ua  )[0-9.]+/\11.0/; s/^rx_high_code_kohm [0-9.]+/rx_high_code_kohm 3.14/; s/(wn_inductor \{mhz )[0-9.]+/\130/' repo/spec/cccfoa.spec
(cd repo && bin/cisizer size > "$here/results/size_chosen.log" && bin/cisizer netlist > /dev/null)
cp repo/build/cells/cccii.spice cells/cccii_sized.spice
cp repo/build/cells/bobuf.spice cells/bobuf_wn30.spice

# Run the phase, kick and drive benches
echo "reproduce: benches"
python3 study.py A1 --cff 15 --rff-l 98 --rff-w 0.5 --buffer bobuf_wn30 --sweep-rs 10,12.5,15,17.5,20,22
python3 summarize.py A1
python3 compact.py A1
