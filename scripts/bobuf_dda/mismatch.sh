#!/bin/bash
# Run the buffer's mismatch rows on the schematic of a sizing, in a scratch clone
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
source "$here/common.sh"
sizing=${1:-d1}
clone=$root/build/studies/bobuf_dda/clone_$sizing

# Clone the project and put the sizing in place of the cell's netlist
rm -rf "$clone"
git clone -q "$root" "$clone"
{ cat "$here/sizings/$sizing.inc"; write_buffer "$sizing" bobuf; } >"$clone/cells/bobuf.spice"

# Run the offset and gain benches, 30 samples each
cd "$clone"
for bench in offset gain; do
    echo "mismatch: $sizing $bench"
    signoff sim signoff/bobuf.toml "$bench" --schematic | grep '^row'
done
