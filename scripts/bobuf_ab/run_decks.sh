# Run prepared deck folders, at most two ngspice runs at a time, and write
# the figures each printed to RUNS/results.txt. A folder that printed none
# is named with NO FIGURES.
run_decks() {
    local runs=$1 dir rel figures out
    shift
    echo "running $# decks"
    printf '%s\n' "$@" | xargs -P 2 -I{} sh -c \
        'cd {} && timeout 300 ngspice -b deck.sp >log.txt 2>&1; echo "done $? {}"' | sed "s|$runs/||"

    # Collect the printed figures
    out=$runs/results.txt
    : >"$out"
    for dir in "$@"; do
        rel=${dir#$runs/}
        figures=$(grep -E '^[a-z_0-9]+ += ' "$dir/log.txt" | awk '{printf "%s=%s ", $1, $3}')
        [ -z "$figures" ] && figures="NO FIGURES (see $rel/log.txt)"
        echo "$rel $figures" >>"$out"
    done
    column -t "$out" 2>/dev/null || cat "$out"
}
