#!/bin/bash
# Run every bobuf bench at every corner, two ngspice runs at a time
set -u
here=$(cd "$(dirname "$0")" && pwd)
runs=$(cd "$here/../.." && pwd)/build/studies/bobuf_ab
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the ihp-sg13g2 kit}"
export PDK_ROOT
export PDK=ihp-sg13g2
source "$here/run_decks.sh"
designs=${DESIGNS:-"bobuf_ab bobuf_classA"}
corners=${CORNERS:-"tt ss_hot ff_cold ss_cold"}
benches=${BENCHES:-"lin bw_0p7 bw_1p gain offset supply step_20mv step_300mv hold"}

# Give the model section, temperature and supply of a corner
corner_header() {
    case $1 in
        tt)      echo "mos_tt 27 3.3" ;;
        ss_hot)  echo "mos_ss 125 3.0" ;;
        ff_cold) echo "mos_ff -40 3.6" ;;
        ss_cold) echo "mos_ss -40 3.0" ;;
        *) echo "unknown corner $1" >&2; exit 1 ;;
    esac
}

# Prepare one folder per design, corner and bench
jobs=()
for design in $designs; do
    for corner in $corners; do
        read -r section temp vdd <<<"$(corner_header "$corner")"
        for bench in $benches; do
            dir=$runs/$design/$corner/$bench
            mkdir -p "$dir"
            cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
            cp "$here/$design.spice" "$dir/dut.spice"
            cp "$here/decks/$bench.sp" "$dir/deck.sp"
            printf '.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib %s\n.temp %s\n.param vdd=%s\n' \
                "$PDK_ROOT" "$section" "$temp" "$vdd" >"$dir/corner.inc"
            jobs+=("$dir")
        done
    done
done

# Run them and collect the figures
run_decks "$runs" "${jobs[@]}"
