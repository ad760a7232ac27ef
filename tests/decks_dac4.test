# Bias DAC bench figures on stand-in circuits

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set benches [file join $root benches]
set cases [file join $root tests cases dac4]
set scratch [file join $root build tests decks_dac4]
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

set limitsFile [read_limits [file join $root signoff dac4.limits.toml]]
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

# Compare a printed figure with its hand value, within a relative or an
# absolute tolerance
proc near {printed value hand {absolute 0}} {
    if {abs($value - $hand) <= max(1e-4 * abs($hand), $absolute)} {
        return ok
    }
    return "$printed $value, not $hand"
}

proc run_folder {name} {
    global scratch
    file join $scratch $name
}

# Prepare a run folder with a bench deck on a stand-in
# The run's conditions are the plain values of the deck's own .param lines,
# overridden by the parameters, which go after .endc as the check places
# them. A .param line can hold several values.
proc add_run {name bench standin parameters {probes {}}} {
    global runs kit benches cases
    set header [list "* decks_dac4 test: dac4_$bench on $standin, run $name" \
        ".param vdd=3.3" ".include standin.spice"]
    set text [cisizer::check::read_deck $benches dac4 $bench]
    set conditions {}
    foreach {- line} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([^\s\{\}]+)(?=\s|$)} $line] {
            dict set conditions $key $value
        }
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
    puts "decks_dac4: $done/$total [file tail $folder]"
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
# A hand value may be given as a pair of value and absolute tolerance.
proc judge {name hands limited} {
    global runs
    set values [figures_of $name [dict keys $hands]]
    set verdicts [lmap {printed hand} $hands {near $printed [dict get $values $printed] {*}$hand}]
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

# Settle time of one pole by hand, in us
# The register moves the bits 4.0 ns after tclk: the clock crosses vdd/2
# 0.5 ns into its 1 ns rise, the adc_bridge adds 1 ns, the d_dff its clock
# delay of 1 ns and its rise delay of 1 ns, and the dac_bridge ramp is
# halfway after another 0.5 ns. I0 then moves from A to A + B as
# 1 - exp(-t/tau), and the deck takes its final value F at the end of the
# run, S = 9 us - 4 ns after the bits move. I0 leaves the band
# |I0 - F| <= 0.01 F for the last time when B exp(-t/tau) = 0.01 F +
# B exp(-S/tau), which for A = 0 and a long run is ln(100) tau.
proc settle_hand {base lsb from to tau_ns} {
    set delay 4.0e-9
    set tau [expr {$tau_ns * 1e-9}]
    set start [expr {$base + $lsb * $from}]
    set step [expr {$lsb * ($to - $from)}]
    set span [expr {9e-6 - $delay}]
    set final [expr {$start + $step * (1 - exp(-$span / $tau))}]
    expr {1e6 * ($delay - $tau * log(exp(-$span / $tau) + 0.01 * $final / abs($step)))}
}

# I0 to ideal, every unit scaled by the same factor
set common {msb_units 0 is_ua 5 buf_ua 2 extra_ua 2}
add_run dc_high_inside dc standin_dc.spice [concat $common {base_ua 1.0299 lsb_ua 1.0299 code 8}]
add_run dc_high_past dc standin_dc.spice [concat $common {base_ua 1.0301 lsb_ua 1.0301 code 8}]
add_run dc_low_inside dc standin_dc.spice [concat $common {base_ua 0.9701 lsb_ua 0.9701 code 8}]
add_run dc_low_past dc standin_dc.spice [concat $common {base_ua 0.9699 lsb_ua 0.9699 code 8}]

# I0 with one part off, read at a code that uses it and at one that does not
add_run dc_base_code0 dc standin_dc.spice {base_ua 1.0301 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 2 code 0}
add_run dc_base_code15 dc standin_dc.spice {base_ua 1.0301 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 2 code 15}
add_run dc_msb_code15 dc standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0.4816 is_ua 5 buf_ua 2 extra_ua 2 code 15}
add_run dc_msb_code7 dc standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0.4816 is_ua 5 buf_ua 2 extra_ua 2 code 7}
add_run dc_code5 dc standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 2 code 5}

# step between code - 1 and code, the B3 weight off by msb_units
foreach {name msb code} {step_0.49 -0.51 8 step_0.51 -0.49 8 step_1.49 0.49 8 step_1.51 0.51 8
        step_falling -1.2 8 step_code15 0.51 15 step_code1 0.51 1} {
    add_run $name step standin_dc.spice [list base_ua 1 lsb_ua 1 msb_units $msb is_ua 5 buf_ua 2 extra_ua 2 code $code]
}

# I_s
foreach is {4.74 4.76 5.24 5.26} {
    add_run is_$is is standin_dc.spice [list base_ua 1 lsb_ua 1 msb_units 0 is_ua $is buf_ua 2 extra_ua 2]
}

# supply current, I0 + I_s + IBUF + extra_ua
add_run supply_inside supply standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 6.9}
add_run supply_past supply standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 7.1}
add_run supply_code0_past supply standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 22.1 code 0}
add_run supply_code0_inside supply standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 7.1 code 0}

# settling through one pole
add_run settle_0_15_inside settle standin_settle.spice {base_ua 0 lsb_ua 1 tau_ns 420 code 0 next 15}
add_run settle_0_15_past settle standin_settle.spice {base_ua 0 lsb_ua 1 tau_ns 450 code 0 next 15}
add_run settle_7_8_inside settle standin_settle.spice {base_ua 1 lsb_ua 1 tau_ns 800 code 7 next 8}
add_run settle_7_8_past settle standin_settle.spice {base_ua 1 lsb_ua 1 tau_ns 860 code 7 next 8}
add_run settle_8_7 settle standin_settle.spice {base_ua 1 lsb_ua 1 tau_ns 200 code 8 next 7}
add_run settle_7_8_steady settle standin_settle.spice {base_ua 1 lsb_ua 1 tau_ns 900 code 7 next 8}

# glitch after the edge, below I_base and above it
add_run dip_below settle standin_dip.spice {base_ua 1 lsb_ua 1 dip_ua 8.4 kick_mv 37 code 7 next 8}
add_run dip_above settle standin_dip.spice {base_ua 1 lsb_ua 1 dip_ua 7.6 kick_mv 12 code 7 next 8}

# print the step once ahead of the bench's own print
add_run step_twice step standin_dc.spice {base_ua 1 lsb_ua 1 msb_units 0 is_ua 5 buf_ua 2 extra_ua 2} \
    {{let step_lsb = 1} {print step_lsb}}

# Run the stand-ins, two at a time
set folders [lmap name [dict keys $runs] {run_folder $name}]
set clean {}
set batchProblem ""
puts "decks_dac4: [llength $folders] runs in $scratch"
flush stdout
if {[catch {cisizer::ngspice::run_all $folders 2 $kit [list finished [llength $folders]]} batchProblem]} {
    puts "decks_dac4: $batchProblem"
}

# limits and benches
test decks_dac4-1.1 {the limits of every figure and their conditions are read from the sign-off file} {
    list $kit [lmap row $limits {lreplace $row 1 1 [dict keys [lindex $row 1]]}]
} {ihp-sg13g2 {{dc.err_pct code -3 3} {step.step_lsb code 0.5 1.5} {dc.err_pct code -5 5} {is.is_ua {} 4.75 5.25} {settle.settle_us {code next} {} 2} {settle.settle_us {code next} {} 2} {supply.idd_ua code {} 30}}}

test decks_dac4-1.2 {the settle rows hold 7 to 8 and 0 to 15, the step rows every code but 0} {
    list [verdict settle.settle_us {code 7 next 8} 2.1] [verdict settle.settle_us {code 0 next 15} 2.1] \
        [verdict settle.settle_us {code 8 next 7} 2.1] [verdict step.step_lsb {code 0} 0] \
        [verdict step.step_lsb {code 15} 0]
} {past past unlimited unlimited past}

test decks_dac4-1.3 {the bench files match the decks the module writes from the default specification} {
    set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]
    lmap {name deck} [cisizer::cells::dac4::decks $spec [cisizer::cells::dac4::ports]] {
        set text [cisizer::check::read_deck $benches dac4 $name]
        set body [join [lrange [split $text \n] 2 end] \n]
        list $name [expr {$body eq [dict get $deck text]}]
    }
} {{dc 1} {step 1} {is 1} {settle 1} {supply 1}}

test decks_dac4-1.4 {the conditions of a run come from the deck's .param lines and the parameters} {
    list [dict get $runs settle_7_8_inside conditions] [dict get $runs dc_code5 conditions]
} {{code 7 next 8 vout 1.95 vis 2.2 vbuf 0.92 ibase 1 tclk 1u} {code 5 vout 1.95 vis 2.2 vbuf 0.92 ibase 1 ilsb 1}}

# I0 against I_base + code I_lsb
test decks_dac4-2.1 {every unit 2.99 % high reads 9.2691 uA and +2.99 % at code 8, inside} {
    # 9 x 1.0299 = 9.2691 uA
    judge dc_high_inside {i0_ua 9.2691 err_pct 2.99} err_pct
} {ok ok inside}

test decks_dac4-2.2 {every unit 3.01 % high reads +3.01 %, past} {
    judge dc_high_past {i0_ua 9.2709 err_pct 3.01} err_pct
} {ok ok past}

test decks_dac4-2.3 {every unit 2.99 % low reads -2.99 %, inside} {
    judge dc_low_inside {i0_ua 8.7309 err_pct -2.99} err_pct
} {ok ok inside}

test decks_dac4-2.4 {every unit 3.01 % low reads -3.01 %, past} {
    judge dc_low_past {i0_ua 8.7291 err_pct -3.01} err_pct
} {ok ok past}

test decks_dac4-2.5 {a base 3.01 % high is past at code 0 and +0.19 % at code 15} {
    # 0.0301 / 16 = 0.188 %
    list [judge dc_base_code0 {i0_ua 1.0301 err_pct 3.01} err_pct] \
        [judge dc_base_code15 {i0_ua 16.0301 err_pct 0.188125} err_pct]
} {{ok ok past} {ok ok inside}}

test decks_dac4-2.6 {a B3 weight 0.4816 units high is past at code 15 and exact at code 7} {
    # 0.4816 / 16 = 3.01 %
    list [judge dc_msb_code15 {i0_ua 16.4816 err_pct 3.01} err_pct] \
        [judge dc_msb_code7 {i0_ua 8 err_pct {0 1e-9}} err_pct]
} {{ok ok past} {ok ok inside}}

test decks_dac4-2.7 {the register takes code 5 from the ic of the operating point} {
    judge dc_code5 {i0_ua 6 err_pct {0 1e-9}} err_pct
} {ok ok inside}

# step from code - 1 to code
# At code 8 the upper code has B3 and the lower code 7 has B0 to B2, so the
# step is 1 + msb_units; in the wrong order it would be negative.
test decks_dac4-3.1 {a B3 weight 0.51 units low gives a step of 0.49, past} {
    judge step_0.49 {step_lsb 0.49} step_lsb
} {ok past}

test decks_dac4-3.2 {a B3 weight 0.49 units low gives a step of 0.51, inside} {
    judge step_0.51 {step_lsb 0.51} step_lsb
} {ok inside}

test decks_dac4-3.3 {a B3 weight 0.49 units high gives a step of 1.49, inside} {
    judge step_1.49 {step_lsb 1.49} step_lsb
} {ok inside}

test decks_dac4-3.4 {a B3 weight 0.51 units high gives a step of 1.51, past} {
    judge step_1.51 {step_lsb 1.51} step_lsb
} {ok past}

test decks_dac4-3.5 {a B3 weight 1.2 units low makes code 8 fall 0.2 LSB under code 7, past} {
    judge step_falling {step_lsb -0.2} step_lsb
} {ok past}

test decks_dac4-3.6 {at codes 15 and 1 the B3 error drops out of the step} {
    list [judge step_code15 {step_lsb 1} step_lsb] [judge step_code1 {step_lsb 1} step_lsb]
} {{ok inside} {ok inside}}

# I_s against its 5 uA target
test decks_dac4-4.1 {I_s of 4.74 and 5.26 uA are past, 4.76 and 5.24 uA inside} {
    lmap is {4.74 4.76 5.24 5.26} {
        judge is_$is [list is_ua $is is_err_pct [expr {100 * ($is / 5.0 - 1)}]] is_ua
    }
} {{ok ok past} {ok ok inside} {ok ok inside} {ok ok past}}

# supply current, the 1 uA of the IREF source left out
test decks_dac4-5.1 {at code 15, 16 + 5 + 2 + 6.9 uA reads 29.9 uA, inside} {
    judge supply_inside {idd_ua 29.9} idd_ua
} {ok inside}

test decks_dac4-5.2 {at code 15, 16 + 5 + 2 + 7.1 uA reads 30.1 uA, past} {
    judge supply_past {idd_ua 30.1} idd_ua
} {ok past}

test decks_dac4-5.3 {at code 0, 1 + 5 + 2 + 22.1 uA reads 30.1 uA, past, and 1 + 5 + 2 + 7.1 uA inside} {
    list [judge supply_code0_past {idd_ua 30.1} idd_ua] [judge supply_code0_inside {idd_ua 15.1} idd_ua]
} {{ok past} {ok inside}}

# settling within 1 % of the value at the end of the run
# The figure is the last time step outside the band, so the hand value is
# held to 1.5 ns.
test decks_dac4-6.1 {code 0 to 15 through 420 ns settles in 1.938 us, inside} {
    # ln(100) x 420 ns + 4 ns = 1.938 us to the steady state
    set hand [settle_hand 0 1 0 15 420]
    list [format %.4f $hand] {*}[judge settle_0_15_inside [list settle_us [list $hand 0.0015] dip_ua 1 pb_mv {0 1e-9}] settle_us]
} {1.9382 ok ok ok inside}

test decks_dac4-6.2 {code 0 to 15 through 450 ns settles in 2.076 us, past} {
    set hand [settle_hand 0 1 0 15 450]
    list [format %.4f $hand] {*}[judge settle_0_15_past [list settle_us [list $hand 0.0015]] settle_us]
} {2.0763 ok past}

test decks_dac4-6.3 {code 7 to 8 through 800 ns settles in 1.930 us, inside, with no dip under I_base} {
    set hand [settle_hand 1 1 7 8 800]
    list [format %.4f $hand] {*}[judge settle_7_8_inside [list settle_us [list $hand 0.0015] dip_ua {0 1e-9}] settle_us]
} {1.9302 ok ok inside}

test decks_dac4-6.4 {code 7 to 8 through 860 ns settles in 2.075 us, past} {
    set hand [settle_hand 1 1 7 8 860]
    list [format %.4f $hand] {*}[judge settle_7_8_past [list settle_us [list $hand 0.0015]] settle_us]
} {2.0746 ok past}

test decks_dac4-6.5 {code 8 down to 7 through 200 ns settles in 0.509 us, which no row limits} {
    # 200 ns x ln(1 / 0.08) + 4 ns
    set hand [settle_hand 1 1 8 7 200]
    list [format %.4f $hand] {*}[judge settle_8_7 [list settle_us [list $hand 0.0015]] settle_us]
} {0.5091 ok unlimited}

# A pole of 900 ns leaves the 7-to-8 step 2.171 us from the edge to within
# 1 % of its steady state, 4 ns + 900 ns x ln(100 / 9), but 3 us after the
# edge I0 still lies 5 % of the step short of it, and the deck judges the
# band about that value.
test decks_dac4-6.6 {a 7-to-8 step 2.171 us from its steady state is past the 2 us limit} {
    set values [figures_of settle_7_8_steady settle_us]
    list [format %.3f [expr {0.004 + 0.9 * log(100 / 9.0)}]] [verdict settle.settle_us {code 7 next 8} [dict get $values settle_us]]
} {2.171 past}

# glitch after the edge
# I0 goes from 8 to 9 uA, and 100 ns after the edge dip_ua is pulled out of
# it for 50 ns between 10 ns ramps, so it leaves the 0.09 uA band last at
# 170 ns - 10 ns x 0.09 / dip_ua.
test decks_dac4-7.1 {a dip of 8.4 uA takes I0 0.4 uA under I_base and kicks PB by 37 mV} {
    judge dip_below [list settle_us [list [expr {0.170 - 0.01 * 0.09 / 8.4}] 0.0015] dip_ua 0.4 pb_mv 37] settle_us
} {ok ok ok inside}

test decks_dac4-7.2 {a dip of 7.6 uA stays 0.4 uA over I_base and reads no dip} {
    judge dip_above [list settle_us [list [expr {0.170 - 0.01 * 0.09 / 7.6}] 0.0015] dip_ua {0 1e-9} pb_mv 12] settle_us
} {ok ok ok inside}

# missing, repeated and garbled figures
test decks_dac4-8.1 {a step printed twice fails in the figures read} {
    catch {figures_of step_twice {step_lsb}} message
    without_folder [run_folder step_twice] $message
} {run.log holds step_lsb more than once}

test decks_dac4-8.2 {a log without the dip fails} {
    figures_from_log log_missing "settle_us = 1.906200e+00\npb_mv = 0.000000e+00\n" {settle_us dip_ua pb_mv}
} {run.log holds no value of dip_ua}

test decks_dac4-8.3 {an error figure printed as nan or -inf fails} {
    list [figures_from_log log_nan "i0_ua = 9.000000e+00\nerr_pct = nan\n" {i0_ua err_pct}] \
        [figures_from_log log_inf "is_ua = 5.000000e+00\nis_err_pct = -inf\n" {is_ua is_err_pct}]
} {{err_pct is 'nan', not a number} {is_err_pct is '-inf', not a number}}

test decks_dac4-8.4 {a complex step and a supply with trailing text fail} {
    list [figures_from_log log_complex "step_lsb = 1.000000e+00,-2.00000e-03\n" {step_lsb}] \
        [figures_from_log log_trailing "idd_ua = 2.990000e+01 uA\n" {idd_ua}]
} {{step_lsb is '1.000000e+00,-2.00000e-03', not a number} {idd_ua is '2.990000e+01 uA', not a number}}

test decks_dac4-8.5 {a settle time with no value fails, also when a number follows on the next line} {
    list [figures_from_log log_blank "settle_us = \n" {settle_us}] \
        [figures_from_log log_blank_next "settle_us = \n1.9e+00\ndip_ua = 0\npb_mv = 0\n" {settle_us dip_ua pb_mv}]
} {{settle_us is '', not a number} {settle_us is '', not a number}}

test decks_dac4-8.6 {an empty log and no log at all fail} {
    list [figures_from_log log_empty "" {idd_ua}] [figures_from_log log_none none {idd_ua}]
} {{run.log is empty} {no run.log, ngspice wrote no output}}

cleanupTests
