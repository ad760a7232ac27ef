# Buffer bench figures on stand-in circuits

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set benches [file join $root benches]
set cases [file join $root tests cases decks_bobuf]
set scratch [file join $root build tests decks_bobuf]
file delete -force $scratch
file mkdir $scratch

# Split an inline table of conditions into names and their values
proc read_conditions {text} {
    set conditions {}
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\s\}]+)} $text] {
        set values [lmap {- quoted bare} [regexp -all -inline {"([^"]*)"|([^\s,\[\]"]+)} $value] {
            expr {$quoted ne "" ? $quoted : $bare}
        }]
        dict set conditions $name $values
    }
    return $conditions
}

# Read the kit and every [[spec]] row of a limits file
# A figure can have several rows, each at its own conditions, so the rows
# are kept in a list rather than keyed by figure.
proc read_limits {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set kit ""
    set rows {}
    set table ""
    set row {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            if {$table eq "spec" && [dict exists $row figure]} {
                lappend rows [list [dict get $row figure] [read_conditions [dict get $row at]] \
                    [dict get $row min] [dict get $row max]]
            }
            set table $next
            set row {at {} min {} max {}}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$table eq "" && $key eq "kit"} {
            set kit [string trim $value \"]
        } elseif {$table eq "spec"} {
            dict set row $key [expr {$key eq "at" ? $value : [string trim $value \"]}]
        }
    }
    dict create kit $kit rows $rows
}

set limitsFile [read_limits [file join $root signoff bobuf.limits.toml]]
set kit [dict get $limitsFile kit]
set limits [dict get $limitsFile rows]

# Place a figure inside or past every row that applies at a run's conditions
proc verdict {figure conditions value} {
    global limits
    set applied 0
    foreach row $limits {
        lassign $row name at low high
        if {$name ne $figure} {
            continue
        }
        set applies 1
        dict for {condition values} $at {
            if {![dict exists $conditions $condition]
                    || [dict get $conditions $condition] ni $values} {
                set applies 0
            }
        }
        if {!$applies} {
            continue
        }
        incr applied
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            return past
        }
    }
    expr {$applied ? "inside" : "unlimited"}
}

# Compare a printed figure with its hand value
proc near {printed value hand} {
    if {abs($value - $hand) <= 1e-4 * abs($hand)} {
        return ok
    }
    return "$printed $value, not $hand"
}

proc run_folder {name} {
    global scratch
    file join $scratch $name
}

# Prepare a run folder with a bench deck on a stand-in
# The run's conditions are the deck's own leading .param values, overridden
# by the parameters, which go after .endc as the check places them.
proc add_run {name bench standin parameters {probes {}}} {
    global runs kit benches cases
    set header [list "* decks_bobuf test: bobuf_$bench on $standin, run $name" \
        ".param vdd=3.3" ".include standin.spice"]
    set text [cisizer::check::read_deck $benches bobuf $bench]
    set conditions {}
    foreach {- key value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set conditions $key $value
    }
    foreach {key value} $parameters {
        if {[dict exists $conditions $key]} {
            dict set conditions $key $value
        }
    }
    set deck [cisizer::check::compose $header $text $parameters $probes]
    set folder [run_folder $name]
    cisizer::ngspice::prepare $folder $kit $deck
    file copy [file join $cases $standin] [file join $folder standin.spice]
    dict set runs $name [dict create bench $bench conditions $conditions]
}

proc finished {total folder done} {
    global clean
    lappend clean $folder
    puts "decks_bobuf: $done/$total [file tail $folder]"
    flush stdout
}

# Read figures of a run that ngspice finished cleanly
proc figures_of {name names} {
    global clean batchProblem
    set folder [run_folder $name]
    if {$folder ni $clean} {
        return -code error "run $name did not finish cleanly: $batchProblem"
    }
    cisizer::check::figures $folder $names
}

# Compare each printed figure with its hand value, then place the limited ones
proc judge {name hands limited} {
    global runs
    set values [figures_of $name [dict keys $hands]]
    set verdicts [lmap {printed hand} $hands {near $printed [dict get $values $printed] $hand}]
    set bench [dict get $runs $name bench]
    foreach figure $limited {
        lappend verdicts [verdict $bench.$figure [dict get $runs $name conditions] [dict get $values $figure]]
    }
    return $verdicts
}

proc without_folder {folder message} {
    set prefix "run $folder: "
    if {[string first $prefix $message] == 0} {
        return [string range $message [string length $prefix] end]
    }
    return $message
}

# Run one stand-in on its own and return the error that stops it
proc failure_of {name names} {
    global kit
    set folder [run_folder $name]
    if {[catch {cisizer::ngspice::run_all [list $folder] 1 $kit [list finished 1]} message]} {
        puts "decks_bobuf: $name failed"
        flush stdout
        return [without_folder $folder $message]
    }
    if {[catch {cisizer::check::figures $folder $names} message]} {
        return [without_folder $folder $message]
    }
    return "no error"
}

# Read figures from a log written by hand
proc figures_from_log {name text names} {
    set folder [run_folder $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne "none"} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[catch {cisizer::check::figures $folder $names} message]} {
        return [without_folder $folder $message]
    }
    return "no error"
}

# bandwidth, a pole of 1/(2 pi R cload) at each output
add_run bw_past bw standin_bw.spice {wp_ohm 13.4k wn_ohm 13.4k}
add_run bw_inside bw standin_bw.spice {wp_ohm 13.1k wn_ohm 13.1k}
add_run bw_wn_slow bw standin_bw.spice {wp_ohm 5k wn_ohm 13.4k}
add_run bw_wp_slow bw standin_bw.spice {wp_ohm 13.4k wn_ohm 5k}
add_run bw_light_past bw standin_bw.spice {wp_ohm 5k wn_ohm 7.65k cload 0.7p}
add_run bw_light_inside bw standin_bw.spice {wp_ohm 13.4k wn_ohm 7.5k cload 0.7p}

# gain at 10 kHz
add_run gain_plain gain standin_gain.spice {wp_gain 0.99 wn_gain -0.97 wp_offset 0 wn_offset 0}
add_run gain_swapped gain standin_gain.spice {wp_gain 0.97 wn_gain -0.99 wp_offset 0 wn_offset 0}
add_run gain_low_past gain standin_gain.spice {wp_gain 0.979 wn_gain -1.021 wp_offset 0 wn_offset 0}
add_run gain_low_inside gain standin_gain.spice {wp_gain 0.981 wn_gain -1.019 wp_offset 0 wn_offset 0}
add_run gain_high_past gain standin_gain.spice {wp_gain 1.011 wn_gain -0.979 wp_offset 0 wn_offset 0}
add_run gain_high_inside gain standin_gain.spice {wp_gain 1.009 wn_gain -0.981 wp_offset 0 wn_offset 0}
add_run gain_inverted gain standin_gain.spice {wp_gain 1 wn_gain 1 wp_offset 0 wn_offset 0}

# offset from VCM
add_run offset_wp_high offset standin_gain.spice {wp_gain 1 wn_gain -1 wp_offset 10.1m wn_offset -9.9m}
add_run offset_wn_high offset standin_gain.spice {wp_gain 1 wn_gain -1 wp_offset -9.9m wn_offset 10.1m}
add_run offset_wp_low offset standin_gain.spice {wp_gain 1 wn_gain -1 wp_offset -10.1m wn_offset 9.9m}
add_run offset_wn_low offset standin_gain.spice {wp_gain 1 wn_gain -1 wp_offset 9.9m wn_offset -10.1m}

# large-signal gain of W- at both swings
foreach swing {0.3 -0.3} {
    foreach square {0.07 0.06 -0.06 -0.07} {
        add_run lin_${swing}_$square lin standin_lin.spice [list swing $swing square_k $square]
    }
}

# supply current
add_run supply_past supply standin_supply.spice {supply_ohm 65.3k}
add_run supply_inside supply standin_supply.spice {supply_ohm 66.7k}
add_run supply_bias_only supply standin_supply.spice {supply_ohm 1e12}

# print the W+ gain once ahead of the bench's own print
add_run gain_twice gain standin_gain.spice {wp_gain 0.99 wn_gain -0.99 wp_offset 0 wn_offset 0} \
    {{let wp = 1} {print wp}}

# Run the stand-ins that must finish cleanly, two at a time
set folders [lmap name [dict keys $runs] {run_folder $name}]
set clean {}
set batchProblem ""
puts "decks_bobuf: [llength $folders] runs in $scratch"
flush stdout
if {[catch {cisizer::ngspice::run_all $folders 2 $kit [list finished [llength $folders]]} batchProblem]} {
    puts "decks_bobuf: $batchProblem"
}

# stand-ins that must fail, each run on its own
# A pole of 1/(2 pi 1 mOhm 1 pF) = 159 THz leaves that output flat to 1 GHz.
add_run bw_wp_flat bw standin_bw.spice {wp_ohm 1m wn_ohm 13.1k}
add_run bw_wn_flat bw standin_bw.spice {wp_ohm 13.1k wn_ohm 1m}

# limits
test decks_bobuf-1.1 {the limits of every figure and their conditions are read from the sign-off file} {
    list $kit $limits
} {ihp-sg13g2 {{bw.wp_mhz {cload 1p} 12 {}} {bw.wn_mhz {cload 1p} 12 {}} {bw.wn_mhz {cload 0.7p} 30 {}}\
    {gain.wp {} 0.98 1.01} {gain.wn {} -1.02 -0.98} {offset.wp_mv {} -10 10} {offset.wn_mv {} -10 10}\
    {lin.err_pct {swing {0.3 -0.3}} -2 2} {supply.idd_ua {} {} 50}}}

test decks_bobuf-1.2 {the W- bandwidth is held to 12 MHz at 1 pF and to 30 MHz at 0.7 pF} {
    list [verdict bw.wn_mhz {cload 1p} 20] [verdict bw.wn_mhz {cload 0.7p} 20] \
        [verdict bw.wp_mhz {cload 0.7p} 5]
} {inside past unlimited}

# bandwidth at 1 pF
test decks_bobuf-2.1 {13.4 kOhm into 1 pF gives 11.877 MHz at both outputs, past} {
    # 1/(2 pi 13.4k 1p) = 11.87723 MHz
    judge bw_past {wp_mhz 11.87723 wn_mhz 11.87723} {wp_mhz wn_mhz}
} {ok ok past past}

test decks_bobuf-2.2 {13.1 kOhm into 1 pF gives 12.149 MHz at both outputs, inside} {
    # 1/(2 pi 13.1k 1p) = 12.14923 MHz
    judge bw_inside {wp_mhz 12.14923 wn_mhz 12.14923} {wp_mhz wn_mhz}
} {ok ok inside inside}

test decks_bobuf-2.3 {W+ at 31.831 MHz and W- at 11.877 MHz, only W- past} {
    # 1/(2 pi 5k 1p) = 31.83099 MHz, 1/(2 pi 13.4k 1p) = 11.87723 MHz
    judge bw_wn_slow {wp_mhz 31.83099 wn_mhz 11.87723} {wp_mhz wn_mhz}
} {ok ok inside past}

test decks_bobuf-2.4 {W+ at 11.877 MHz and W- at 31.831 MHz, only W+ past} {
    judge bw_wp_slow {wp_mhz 11.87723 wn_mhz 31.83099} {wp_mhz wn_mhz}
} {ok ok past inside}

# bandwidth at 0.7 pF, set after the deck's own cload of 1 pF
test decks_bobuf-2.5 {7.65 kOhm into 0.7 pF gives W- 29.721 MHz, past} {
    # 1/(2 pi 7.65k 0.7p) = 29.72081 MHz, W+ 1/(2 pi 5k 0.7p) = 45.47284 MHz
    judge bw_light_past {wp_mhz 45.47284 wn_mhz 29.72081} {wp_mhz wn_mhz}
} {ok ok unlimited past}

test decks_bobuf-2.6 {7.5 kOhm into 0.7 pF gives W- 30.315 MHz, inside} {
    # 1/(2 pi 7.5k 0.7p) = 30.31523 MHz, W+ 1/(2 pi 13.4k 0.7p) = 16.96748 MHz
    judge bw_light_inside {wp_mhz 16.96748 wn_mhz 30.31523} {wp_mhz wn_mhz}
} {ok ok unlimited inside}

# outputs that never fall by 3 dB
test decks_bobuf-2.7 {a W+ flat to 1 GHz leaves wp_mhz without a value and fails the run} {
    failure_of bw_wp_flat {wp_mhz wn_mhz}
} {ngspice reported 'Error: measure  wp_hz  when(WHEN) : out of interval'}

test decks_bobuf-2.8 {the flat W+ run holds no wp_mhz, yet its W- figure of 12.149 MHz reads} {
    set folder [run_folder bw_wp_flat]
    catch {cisizer::check::figures $folder {wp_mhz}} message
    set values [cisizer::check::figures $folder {wn_mhz}]
    list [without_folder $folder $message] [near wn_mhz [dict get $values wn_mhz] 12.14923]
} {{run.log holds no value of wp_mhz} ok}

test decks_bobuf-2.9 {a W- flat to 1 GHz leaves wn_mhz without a value and fails the run} {
    failure_of bw_wn_flat {wp_mhz wn_mhz}
} {ngspice reported 'Error: measure  wn_hz  when(WHEN) : out of interval'}

# gain with its sign
test decks_bobuf-3.1 {gains of +0.99 and -0.97, W+ inside and W- past} {
    judge gain_plain {wp 0.99 wn -0.97} {wp wn}
} {ok ok inside past}

test decks_bobuf-3.2 {gains of +0.97 and -0.99, W+ past and W- inside} {
    judge gain_swapped {wp 0.97 wn -0.99} {wp wn}
} {ok ok past inside}

test decks_bobuf-3.3 {gains of +0.979 and -1.021 are past the low W+ and the high-magnitude W- limit} {
    judge gain_low_past {wp 0.979 wn -1.021} {wp wn}
} {ok ok past past}

test decks_bobuf-3.4 {gains of +0.981 and -1.019 are inside} {
    judge gain_low_inside {wp 0.981 wn -1.019} {wp wn}
} {ok ok inside inside}

test decks_bobuf-3.5 {gains of +1.011 and -0.979 are past the high W+ and the low-magnitude W- limit} {
    judge gain_high_past {wp 1.011 wn -0.979} {wp wn}
} {ok ok past past}

test decks_bobuf-3.6 {gains of +1.009 and -0.981 are inside} {
    judge gain_high_inside {wp 1.009 wn -0.981} {wp wn}
} {ok ok inside inside}

test decks_bobuf-3.7 {a W- inverted to +1 reads +1, past} {
    judge gain_inverted {wp 1.0 wn 1.0} {wp wn}
} {ok ok inside past}

# offset from VCM
test decks_bobuf-4.1 {offsets of +10.1 and -9.9 mV, W+ past and W- inside} {
    judge offset_wp_high {wp_mv 10.1 wn_mv -9.9} {wp_mv wn_mv}
} {ok ok past inside}

test decks_bobuf-4.2 {offsets of -9.9 and +10.1 mV, W+ inside and W- past} {
    judge offset_wn_high {wp_mv -9.9 wn_mv 10.1} {wp_mv wn_mv}
} {ok ok inside past}

test decks_bobuf-4.3 {offsets of -10.1 and +9.9 mV, W+ past and W- inside} {
    judge offset_wp_low {wp_mv -10.1 wn_mv 9.9} {wp_mv wn_mv}
} {ok ok past inside}

test decks_bobuf-4.4 {offsets of +9.9 and -10.1 mV, W+ inside and W- past} {
    judge offset_wn_low {wp_mv 9.9 wn_mv -10.1} {wp_mv wn_mv}
} {ok ok inside past}

# large-signal gain of W-, error 100 square_k swing in percent
test decks_bobuf-5.1 {a square term of 0.07 at a swing of +0.3 V gives +2.1 %, past} {
    judge lin_0.3_0.07 {err_pct 2.1} err_pct
} {ok past}

test decks_bobuf-5.2 {a square term of 0.06 at a swing of +0.3 V gives +1.8 %, inside} {
    judge lin_0.3_0.06 {err_pct 1.8} err_pct
} {ok inside}

test decks_bobuf-5.3 {a square term of -0.06 at a swing of +0.3 V gives -1.8 %, inside} {
    judge lin_0.3_-0.06 {err_pct -1.8} err_pct
} {ok inside}

test decks_bobuf-5.4 {a square term of -0.07 at a swing of +0.3 V gives -2.1 %, past} {
    judge lin_0.3_-0.07 {err_pct -2.1} err_pct
} {ok past}

test decks_bobuf-5.5 {a square term of 0.07 at a swing of -0.3 V gives -2.1 %, past} {
    judge lin_-0.3_0.07 {err_pct -2.1} err_pct
} {ok past}

test decks_bobuf-5.6 {a square term of 0.06 at a swing of -0.3 V gives -1.8 %, inside} {
    judge lin_-0.3_0.06 {err_pct -1.8} err_pct
} {ok inside}

test decks_bobuf-5.7 {a square term of -0.06 at a swing of -0.3 V gives +1.8 %, inside} {
    judge lin_-0.3_-0.06 {err_pct 1.8} err_pct
} {ok inside}

test decks_bobuf-5.8 {a square term of -0.07 at a swing of -0.3 V gives +2.1 %, past} {
    judge lin_-0.3_-0.07 {err_pct 2.1} err_pct
} {ok past}

# supply current, the 2 uA into IBUF left out
test decks_bobuf-6.1 {3.3 V over 65.3 kOhm reads as 50.536 uA, past} {
    # 3.3/65.3k = 50.53599 uA
    judge supply_past {idd_ua 50.53599} idd_ua
} {ok past}

test decks_bobuf-6.2 {3.3 V over 66.7 kOhm reads as 49.475 uA, inside, which the IBUF current would push past} {
    # 3.3/66.7k = 49.47526 uA, and 51.47526 uA with the 2 uA into IBUF
    judge supply_inside {idd_ua 49.47526} idd_ua
} {ok inside}

test decks_bobuf-6.3 {with only the IBUF load, 3.3 V over 1 TOhm reads as 3.3e-6 uA} {
    judge supply_bias_only {idd_ua 3.3e-6} idd_ua
} {ok inside}

# missing, repeated and garbled figures
test decks_bobuf-7.1 {a W+ gain printed twice fails in the figures read} {
    catch {figures_of gain_twice {wp wn}} message
    without_folder [run_folder gain_twice] $message
} {run.log holds wp more than once}

test decks_bobuf-7.2 {a log without the W- bandwidth fails} {
    figures_from_log log_missing "wp_hz = 1.214923e+07\nwp_mhz = 1.214923e+01\n" {wp_mhz wn_mhz}
} {run.log holds no value of wn_mhz}

test decks_bobuf-7.3 {a figure printed as nan fails} {
    figures_from_log log_nan "wp_mv = nan\nwn_mv = 1.000000e+00\n" {wp_mv wn_mv}
} {wp_mv is 'nan', not a number}

test decks_bobuf-7.4 {a complex figure fails} {
    figures_from_log log_complex "wp = 9.900000e-01,-1.23400e-02\nwn = -9.90000e-01\n" {wp wn}
} {wp is '9.900000e-01,-1.23400e-02', not a number}

test decks_bobuf-7.5 {a figure with trailing text fails} {
    figures_from_log log_trailing "idd_ua = 4.947526e+01 uA\n" {idd_ua}
} {idd_ua is '4.947526e+01 uA', not a number}

test decks_bobuf-7.6 {a figure with no value fails} {
    figures_from_log log_blank "err_pct = \n" {err_pct}
} {err_pct is '', not a number}

test decks_bobuf-7.7 {an empty log and no log at all fail} {
    list [figures_from_log log_empty "" {idd_ua}] [figures_from_log log_none none {idd_ua}]
} {{run.log is empty} {no run.log, ngspice wrote no output}}

# The value pattern of the figures read lets the space after "=" run over
# the line end, so a blank value takes the next line as its value.
test decks_bobuf-7.8 {a figure with no value fails when a number follows on the next line} {
    figures_from_log log_blank_next "wp = \n9.900000e-01\nwn = -9.90000e-01\n" {wp wn}
} {wp is '', not a number}

cleanupTests
