#!/bin/bash
# Size the buffer for one W- bandwidth inside the inductor and keep its netlist
set -eu
mhz=$1
here=$(cd "$(dirname "$0")" && pwd)
cd "$here/repo"
export PDK=ihp-sg13g2

echo "make_buffer: wn_inductor at $mhz MHz"
sed -i -E "s/(wn_inductor \{mhz )[0-9.]+/\1$mhz/" spec/cccfoa.spec
bin/cisizer size > "$here/results/size_wn$mhz.log" 2>&1 || { cat "$here/results/size_wn$mhz.log"; exit 1; }
bin/cisizer netlist > /dev/null
cp build/cells/bobuf.spice "$here/cells/bobuf_wn$mhz.spice"
grep -E "wn tail|total|bandwidth wn" "$here/results/size_wn$mhz.log"
