# Write the buffer of a sizing to stdout under a subcircuit name, without
# its parameters. The netlist is bobuf_dda.spice unless the sizing names
# another one of this folder on a line '* netlist NAME'. A sizing that sets
# CLW gets a MIM of that side from WN to VSS inside the cell.
write_buffer() {
    local sizing=$1 name=$2 inc netlist
    inc=$here/sizings/$sizing.inc
    [ -f "$inc" ] || { echo "write_buffer: no sizing $inc" >&2; return 1; }
    netlist=$(awk '$1 == "*" && $2 == "netlist" {print $3}' "$inc")
    netlist=$here/${netlist:-bobuf_dda.spice}
    [ -f "$netlist" ] || { echo "write_buffer: $sizing names $netlist, which does not exist" >&2; return 1; }
    if grep -q 'CLW=' "$inc"; then
        sed -e "s/\bbobuf\b/$name/" -e 's/^\.ends/XCL WN VSS cap_cmim w={CLW} l={CLW}\n.ends/' "$netlist"
    else
        sed "s/\bbobuf\b/$name/" "$netlist"
    fi
}

# Judge the log of a kick run against the ring-ratio limit of 0.1. Prints
# the verdict and returns 0 when the kick decays, 2 when it rings, and 1
# when the run stopped early or printed no readable ratio, because an
# aborted transient still prints a ratio of 0.
judge_kick() {
    local log=$1 ratio
    if [ ! -s "$log" ]; then
        echo "FAILED RUN, no log at $log"
        return 1
    fi
    if grep -qi -e 'aborted' -e 'timestep too small' -e '\berror\b' "$log"; then
        echo "FAILED RUN, $(grep -o -i -m1 -e 'timestep too small; time = [0-9.e+-]*' -e '\berror:.*' "$log" | head -1)"
        return 1
    fi
    if [ "$(grep -c '^ring_ratio' "$log")" != 1 ]; then
        echo "FAILED RUN, expected one ring_ratio line in $log"
        return 1
    fi
    ratio=$(awk '$1 == "ring_ratio" && $2 == "=" {print $3}' "$log")
    if ! [[ $ratio =~ ^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "FAILED RUN, no readable ring_ratio in $log"
        return 1
    fi
    if awk -v r="$ratio" 'BEGIN {exit !(r <= 0.1)}'; then
        echo "ring ratio $ratio, decays"
        return 0
    fi
    echo "ring ratio $ratio, rings"
    return 2
}

# Find the extracted netlist
extracted_netlist() {
    local file
    file=$(cd "$here/../.." && pwd)/build/signoff/bobuf/netlists/bobuf.spice
    [ -f "$file" ] || { echo "$1: $file is missing, run signoff run signoff/bobuf.toml first" >&2; return 1; }
    echo "$file"
}
