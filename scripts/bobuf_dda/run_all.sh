#!/bin/bash
# Run the two-stage W- study benches at every corner, two ngspice runs at a time
set -u
here=$(cd "$(dirname "$0")" && pwd)
runs=$(cd "$here/../.." && pwd)/build/studies/bobuf_dda
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the ihp-sg13g2 kit}"
export PDK=ihp-sg13g2
source "$here/common.sh"
source "$here/../bobuf_ab/run_decks.sh"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
sizings=${SIZINGS:-"d1 low_rz inner_load"}
corners=${CORNERS:-"tt ss_hot ff_cold ss_cold"}
benches=${BENCHES:-"lin bw_0p7 bw_1p bw_noload delay gain offset supply step_20mv step_300mv hold"}

# Give the model sections, temperature and supply of a corner
corner_header() {
    case $1 in
        tt)      echo "tt typ 27 3.3" ;;
        ss_hot)  echo "ss wcs 125 3.0" ;;
        ff_cold) echo "ff bcs -40 3.6" ;;
        ss_cold) echo "ss wcs -40 3.0" ;;
        *) echo "unknown corner $1" >&2; exit 1 ;;
    esac
}

# Find a deck here or in the class-AB study
deck_of() {
    if [ -f "$here/decks/$1.sp" ]; then echo "$here/decks/$1.sp"; else echo "$here/../bobuf_ab/decks/$1.sp"; fi
}

# Prepare one folder per sizing, corner and bench; the sizing "cell" is
# the buffer of cells/bobuf.spice, and "extracted" the netlist that the
# last signoff run of bobuf extracted from the layout
jobs=()
for sizing in $sizings; do
    for corner in $corners; do
        read -r mos rc temp vdd <<<"$(corner_header "$corner")"
        for bench in $benches; do
            dir=$runs/$sizing/$corner/$bench
            mkdir -p "$dir"
            cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
            if [ "$sizing" = cell ]; then
                cp "$here/../../cells/bobuf.spice" "$dir/dut.spice"
            elif [ "$sizing" = extracted ]; then
                netlist=$(extracted_netlist run_all) || exit 1
                cp "$netlist" "$dir/dut.spice"
            else
                { cat "$here/sizings/$sizing.inc"; write_buffer "$sizing" bobuf; } >"$dir/dut.spice"
            fi
            cp "$(deck_of "$bench")" "$dir/deck.sp"
            printf '.lib %s/cornerMOShv.lib mos_%s\n.lib %s/cornerCAP.lib cap_%s\n.lib %s/cornerRES.lib res_%s\n.temp %s\n.param vdd=%s\n' \
                "$models" "$mos" "$models" "$rc" "$models" "$rc" "$temp" "$vdd" >"$dir/corner.inc"
            jobs+=("$dir")
        done
    done
done

# Run them and collect the figures
run_decks "$runs" "${jobs[@]}"
