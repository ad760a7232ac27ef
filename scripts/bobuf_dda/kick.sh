#!/bin/bash
# Kick the grounded inductor at ff_cold and code 15 with a W- sizing in each block
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the ihp-sg13g2 kit}"
export PDK=ihp-sg13g2
source "$here/common.sh"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
first=${1:?usage: kick.sh FIRST SECOND [RS], each a sizing name, cell (cells/bobuf.spice), extracted (the netlist of the last signoff run of bobuf) or class_ab (the class-AB study)}
second=${2:?usage: kick.sh FIRST SECOND [RS]}
rs=${3:-10k}
bench=$root/build/benches/inductor_kick.sp
[ -f "$bench" ] || { echo "kick: $bench is missing, run make benches first" >&2; exit 1; }

# Find the sizing of the run, and refuse two, because their parameters are global
sizing=""
for name in "$first" "$second"; do
    case $name in
        cell | extracted | class_ab) ;;
        *)
            if [ -n "$sizing" ] && [ "$sizing" != "$name" ]; then
                echo "kick: $sizing and $name would share one parameter set; pair a sizing with itself, cell or class_ab" >&2
                exit 1
            fi
            sizing=$name ;;
    esac
done

# Write one buffer netlist under a subcircuit name
buffer() {
    case $1 in
        cell) sed "s/\bbobuf\b/$2/" "$root/cells/bobuf.spice" ;;
        extracted)
            netlist=$(extracted_netlist kick) || exit 1
            sed "s/\bbobuf\b/$2/" "$netlist" ;;
        class_ab) sed "s/\bbobuf\b/$2/" "$here/../bobuf_ab/bobuf_ab.spice" ;;
        *) write_buffer "$1" "$2" ;;
    esac
}

# Compose the deck
dir=$root/build/studies/bobuf_dda/kick/${first}_${second}_$rs
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
{
    cat "$root/cells/cccii.spice"
    [ -z "$sizing" ] || cat "$here/sizings/$sizing.inc"
    buffer "$first" bobuf
    buffer "$second" bobuf_second
} >"$dir/cells.spice"
{
    echo "* inductor kick at ff_cold, code 15, W- $first in block 1 and $second in block 2"
    printf '.lib %s/cornerMOShv.lib mos_ff\n.lib %s/cornerCAP.lib cap_bcs\n.lib %s/cornerRES.lib res_bcs\n' "$models" "$models" "$models"
    echo ".temp -40"
    echo ".options seed=1 itl1=200 itl2=100"
    echo ".param vdd=3.6"
    echo ".include cells.spice"
    sed -e '1,2d' -e "s/rs=10k/rs=$rs/" -e 's/^\(XB2 .*\) bobuf$/\1 bobuf_second/' "$bench"
} >"$dir/run.sp"
if [ "$(grep -c '^XB2 .* bobuf_second$' "$dir/run.sp")" != 1 ]; then
    echo "kick: the deck has no XB2 line to give the second buffer" >&2
    exit 1
fi
(cd "$dir" && timeout 900 ngspice -b run.sp >log.txt 2>&1)

# Judge the run
verdict=$(judge_kick "$dir/log.txt")
status=$?
echo "kick: W- $first and $second, rs $rs: $verdict"
exit $status
