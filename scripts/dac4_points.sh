#!/bin/bash
# Bias DAC operating points for the hand calculation
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
runs=$root/build/studies/dac4_points
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the ihp-sg13g2 kit}"
export PDK_ROOT
export PDK=ihp-sg13g2
cd "$root"

# Write the schematic decks at tt through signoff
echo "dac4_points: signoff sim of the dc and settle benches on the schematic"
signoff sim signoff/dac4.toml dc --schematic --corner tt >/dev/null
signoff sim signoff/dac4.toml settle --schematic --corner tt >/dev/null
dc=$root/build/signoff/dac4.sim.dc/spec/dc/tt_code_8
settle=$root/build/signoff/dac4.sim.settle/spec/settle/tt_code_7_next_8
mkdir -p "$runs"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$runs"

# Add prints of the devices to a copy of a deck
extend() {
    local deck=$1 out=$2 anchor=$3 lines=$4
    sed -e "s|^\.include cells.spice|.include $(dirname "$deck")/cells.spice|" "$deck" |
        awk -v anchor="$anchor" -v lines="$lines" '{print} $0 ~ anchor {n = split(lines, l, ";"); for (i = 1; i <= n; i++) print l[i]}' > "$out"
}
p=nsg13_hv_pmos
n=nsg13_hv_nmos

# Print gm/I of the mirrors and the terms of the C3 node at code 8
points="print @n.x1.xmpr.$p[gm] @n.x1.xmpr.$p[ids]"
points+=";print @n.x1.xms3o.$p[gm] @n.x1.xms3o.$p[gmb] @n.x1.xms3o.$p[gds] @n.x1.xms3o.$p[vds] @n.x1.xms3o.$p[css]"
points+=";print @n.x1.xmp8c.$p[cdg] @n.x1.xmp8c.$p[cdb]"
points+=";print v(x1.nr) v(x1.c3) v(x1.dump)"
extend "$dc/run.sp" "$runs/op.sp" '^print err_pct' "$points"
(cd "$runs" && ngspice -b op.sp > op.log 2>&1)

# Step IREF by 1 % for the gm/I of the NMOS stack
sed -e 's/^IREF vdd_src iref 1u/IREF vdd_src iref 1.01u/' "$runs/op.sp" > "$runs/op_step.sp"
(cd "$runs" && ngspice -b op_step.sp > op_step.log 2>&1)

# Take the same points at code 7, before the step
sed -e 's/^\.param code=8$/.param code=7/' "$runs/op.sp" > "$runs/op_code7.sp"
(cd "$runs" && ngspice -b op_code7.sp > op_code7.log 2>&1)

# Time the bit and the reversal of I0 in the 7-to-8 step
timing="meas tran tb3 when v(b3)=1.65 rise=1;meas tran i0min min i(vi0) from=1u to=1.1u"
extend "$settle/run.sp" "$runs/settle.sp" '^print pb_mv' "$timing"
(cd "$runs" && ngspice -b settle.sp > settle.log 2>&1)

# Report the figures
for log in op op_step op_code7 settle; do
    echo "== $log (code $(grep -h '^\.param code=' "$runs/$log.sp" | tail -n 1 | cut -d= -f2))"
    grep -E '^(@n|v\(|i0_ua|settle_us|dip_ua|tb3|i0min)' "$runs/$log.log" || { echo "dac4_points: $log printed nothing, see $runs/$log.log"; exit 1; }
done
