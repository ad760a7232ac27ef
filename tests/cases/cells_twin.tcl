# Two-device cell for the cell tests

namespace eval cisizer::cells::cells_twin {
    namespace path ::cisizer

    variable deck {.param ibias=1u
VDD vdd 0 {vdd}
X1 vdd vss a cells_twin
VSS vss 0 0
.control
set num_threads=1
op
let va_v = v(a)
print va_v
.endc
.end
}
}

proc cisizer::cells::cells_twin::title {} {
    return "two-device test cell"
}

proc cisizer::cells::cells_twin::ports {} {
    return {VDD VSS A}
}

proc cisizer::cells::cells_twin::check_tables {spec file dir} {
}

# Size both devices
proc cisizer::cells::cells_twin::size {spec dir} {
    puts "size: cells_twin takes fixed sizes"
    dict create \
        devices [dict create \
            MN [size::device nmos A A VSS VSS 3.6 2 4 rown] \
            MP [size::device pmos A A VDD VDD 0.6 0.4 2 rowp]] \
        predictions [dict create va_v 1.5]
}

proc cisizer::cells::cells_twin::benches {} {
    return {dc va_v}
}

proc cisizer::cells::cells_twin::decks {spec ports} {
    variable deck
    dict create dc [dict create title "cells_twin node voltage" text $deck]
}

proc cisizer::cells::cells_twin::check_runs {spec devices} {
    return {}
}

proc cisizer::cells::cells_twin::results {spec figures} {
    return {}
}

proc cisizer::cells::cells_twin::verify_predictions {spec predictions} {
    return $predictions
}

proc cisizer::cells::cells_twin::verify_results {results} {
    return $results
}

proc cisizer::cells::cells_twin::compare {predictions results} {
    return {}
}

proc cisizer::cells::cells_twin::limits {} {
    return {}
}

proc cisizer::cells::cells_twin::shown {} {
    return {}
}

proc cisizer::cells::cells_twin::datasheet_rows {predictions results signoff} {
    return {}
}

proc cisizer::cells::cells_twin::unpredicted {} {
    return {}
}
