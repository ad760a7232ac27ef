# gm/ID characterization

namespace eval cisizer::characterize {
    namespace path ::cisizer

    variable quantities {ids gm gds gmb cgg vth vdss}
    variable digits 4
    variable runs_folder [file join build runs characterize]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# List every sweep run
proc cisizer::characterize::plan {spec} {
    variable runs_folder
    set bias [dict get $spec characterize]
    set runs {}
    dict for {corner setting} [dict get $spec corners] {
        foreach role {nmos pmos} {
            set device [dict get $spec devices $role]
            foreach length [dict get $bias lengths_um] {
                foreach vsb [dict get $bias vsb_${role}_v] {
                    foreach vds [dict get $bias vds_v] {
                        set name ${device}_L${length}_VSB${vsb}_VDS${vds}_$corner
                        lappend runs [dict create role $role device $device \
                            length $length vsb $vsb vds $vds corner $corner setting $setting \
                            folder [file join $runs_folder $name]]
                    }
                }
            }
        }
    }
    return $runs
}

# Count the V_GS points
proc cisizer::characterize::points {spec run} {
    set step [expr {[dict get $spec characterize vgs_step_mv] / 1000.0}]
    expr {int(floor([dict get $run setting vdd_v] / $step + 1e-6)) + 1}
}

# Write the deck of one run. The PMOS is swept with its source at ground
# and negative gate and drain voltages, so both types share one deck.
proc cisizer::characterize::deck {spec run} {
    variable quantities
    set bias [dict get $spec characterize]
    set role [dict get $run role]
    set device [dict get $run device]
    set sign [expr {$role eq "nmos" ? 1 : -1}]
    set step [expr {[dict get $bias vgs_step_mv] / 1000.0}]
    set stop [expr {$sign * $step * ([points $spec $run] - 1)}]
    set probe @n.xm1.n$device
    set vectors [lmap quantity $quantities {string cat $probe \[ $quantity \]}]
    set models [file join [kit::models [dict get $spec kit]] cornerMOShv.lib]
    set vsb [dict get $run vsb]
    set vds [dict get $run vds]

    set lines [list \
        "* $device L=[dict get $run length] VSB=$vsb VDS=$vds [dict get $run corner]" \
        ".lib $models mos_[dict get $run setting mos]" \
        ".temp [dict get $run setting temp_c]" \
        ".options seed=1 itl1=200 itl2=100" \
        "VD d 0 [format %.6g [expr {$sign * $vds}]]" \
        "VG g 0 0" \
        "VS s 0 0" \
        "VB b 0 [format %.6g [expr {-$sign * $vsb}]]" \
        "XM1 d g s b $device w=[dict get $bias width_um]u l=[dict get $run length]u ng=1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set numdgt=12" \
        "save v(g) [join $vectors]" \
        "dc VG 0 [format %.6g $stop] [format %.6g [expr {$sign * $step}]]" \
        "wrdata sweep.txt v(g) [join $vectors]" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Turn one run's sweep into table rows. PSP reports the PMOS current,
# conductances and V_T as magnitudes, so only V_GS changes sign.
proc cisizer::characterize::rows {spec run} {
    variable digits
    set folder [dict get $run folder]
    set count [points $spec $run]
    set data [ngspice::read_data $folder sweep.txt $count 9]
    set sign [expr {[dict get $run role] eq "nmos" ? 1 : -1}]
    set step [expr {[dict get $spec characterize vgs_step_mv] / 1000.0}]
    set width [dict get $spec characterize width_um]

    set rows {}
    set index 0
    foreach point $data {
        lassign $point sweep gate ids gm gds gmb cgg vth vdss
        set vgs [expr {$sign * $gate}]
        if {abs($vgs - $index * $step) > 1e-6} {
            return -code error "run $folder: point [expr {$index + 1}] is at V_GS $vgs V, expected [expr {$index * $step}] V"
        }
        if {$ids <= 0 || $gm == 0} {
            return -code error "run $folder: point [expr {$index + 1}] has I_D $ids A and gm $gm S, expected I_D above 0 and gm not 0"
        }
        set row [list [dict get $run length] [dict get $run vsb] [dict get $run vds] \
            [format %.6g [expr {$index * $step}]]]
        foreach value [list \
                [expr {$ids / $width * 1e6}] \
                [expr {$gm / $ids}] \
                [expr {$gds / $ids}] \
                [expr {$gmb / $gm}] \
                [expr {$cgg / $width * 1e15}] \
                [expr {abs($vth)}] \
                [expr {abs($vdss)}]] {
            lappend row [format %.${digits}g $value]
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# Name a file for headers
proc cisizer::characterize::spec_name {file} {
    variable root
    set path [file normalize $file]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $file]
}

# Characterize every device and corner
proc cisizer::characterize::run {spec specFile out jobs} {
    variable runs
    set kit [dict get $spec kit]
    set plan [plan $spec]
    set total [llength $plan]
    set start [clock milliseconds]
    puts "characterize: $total ngspice runs, $jobs at once"
    flush stdout

    # prepare and run
    set byFolder {}
    foreach run $plan {
        ngspice::prepare [dict get $run folder] $kit [deck $spec $run]
        dict set byFolder [dict get $run folder] $run
    }
    set runs {}
    ngspice::run_all [dict keys $byFolder] $jobs $kit [list apply {{byFolder total spec folder done} {
        set run [dict get $byFolder $folder]
        set rows [::cisizer::characterize::rows $spec $run]
        dict set ::cisizer::characterize::runs $folder $rows
        puts "characterize: $done/$total [dict get $run device] L=[dict get $run length] VSB=[dict get $run vsb] VDS=[dict get $run vds] [dict get $run corner]"
        flush stdout
    }} $byFolder $total $spec]

    # gather the rows per table
    set tables {}
    foreach run $plan {
        set key [list [dict get $run device] [dict get $run corner]]
        dict lappend tables $key {*}[dict get $runs [dict get $run folder]]
    }

    # Write every file under a temporary name first, so that a failed fit
    # leaves the previous set whole.
    file mkdir $out
    set generator "# generated by bin/cisizer characterize -spec [spec_name $specFile]; do not edit"
    set written {}
    set loaded {}
    dict for {key rows} $tables {
        lassign $key device corner
        set setting [dict get $spec corners $corner]
        set file [file join $out ${device}_$corner.tbl]
        set header [list kit $kit device $device corner $corner \
            mos [dict get $setting mos] temp_c [dict get $setting temp_c] \
            width_um [dict get $spec characterize width_um] \
            vds_v [dict get $spec characterize vds_v] rows [llength $rows]]
        set channel [open $file.new w]
        puts $channel $generator
        puts $channel "# $header"
        puts $channel $::cisizer::gmid::columns
        foreach row $rows {
            puts $channel $row
        }
        close $channel
        lappend written $file
        dict set loaded $device $corner [gmid::load $file.new]
    }
    set file [file join $out process.tcl]
    process::write $file.new $generator $spec $loaded
    lappend written $file
    foreach file $written {
        file rename -force $file.new $file
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterize: [dict size $tables] tables and process.tcl in $out, [format %.1f $seconds] s"
}
