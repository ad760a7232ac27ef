# ngspice runs

namespace eval cisizer::ngspice {
    namespace path ::cisizer

    variable program ngspice

    # This is a last guard only, because every run is bounded by its point
    # count and itl limits.
    variable timeout_s 300

    variable queue {}
    variable running {}
    variable failures {}
    variable finished 0
    variable callback {}
    variable wake 0
}

# Make a fresh run folder
proc cisizer::ngspice::prepare {folder kit deck} {
    file delete -force $folder
    file mkdir $folder
    file copy [kit::spiceinit $kit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Run the prepared folders
proc cisizer::ngspice::run_all {folders jobs kit command} {
    variable queue $folders
    variable running {}
    variable failures {}
    variable finished 0
    variable callback $command
    variable wake

    set ::env(PDK) $kit
    launch $jobs
    while {[dict size $running]} {
        vwait [namespace current]::wake
        launch $jobs
    }
    if {[llength $failures]} {
        return -code error [join $failures \n]
    }
}

# Start queued runs
proc cisizer::ngspice::launch {jobs} {
    variable queue
    variable running
    variable failures
    variable program
    variable timeout_s
    while {[dict size $running] < $jobs && [llength $queue] && ![llength $failures]} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set here [pwd]
        cd $folder
        set failed [catch {
            open |[list timeout $timeout_s {*}$program -b run.sp 2>@1] r
        } channel]
        cd $here
        if {$failed} {
            lappend failures "run $folder: ngspice did not start: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        dict set running $channel [dict create folder $folder output ""]
        fileevent $channel readable [list [namespace current]::collect $channel]
    }
}

# Gather a run's output. Every error in here is caught as a failure of the
# run, because it would otherwise go to the background handler and leave
# run_all waiting.
proc cisizer::ngspice::collect {channel} {
    variable running
    variable failures
    variable finished
    variable callback
    variable wake

    set folder [dict get $running $channel folder]
    set outcome [catch {
        dict set running $channel output \
            "[dict get $running $channel output][read $channel]"
        if {![eof $channel]} {
            return
        }
        set output [dict get $running $channel output]
        dict unset running $channel
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set reason [dict get $options -errorcode]
            if {[lindex $reason 0] eq "CHILDSTATUS"} {
                set status [lindex $reason 2]
            } else {
                set status "error ($message)"
            }
        }
        set log [open [file join $folder run.log] w]
        puts -nonewline $log $output
        close $log

        incr finished
        check_log $folder $status $output
        {*}$callback $folder $finished
    } problem]
    if {$outcome == 2} {
        return
    }
    if {$outcome == 1} {
        if {[dict exists $running $channel]} {
            dict unset running $channel
            catch {close $channel}
        }
        lappend failures $problem
    }
    incr wake
}

# Judge a finished run
proc cisizer::ngspice::check_log {folder status output} {
    variable timeout_s
    if {$status eq "124"} {
        return -code error "run $folder: ngspice timed out after $timeout_s s"
    }
    if {$status ne "0"} {
        return -code error "run $folder: ngspice exited with status $status, see run.log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            return -code error "run $folder: ngspice reported '[string trim $line]'"
        }
    }
}

# Read a wrdata file
proc cisizer::ngspice::read_data {folder name rows columns} {
    set file [file join $folder $name]
    if {![file isfile $file]} {
        return -code error "run $folder: no $name, the analysis wrote no points"
    }
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] == 1 && [lindex $lines 0] eq ""} {
        set lines {}
    }
    if {[llength $lines] != $rows} {
        return -code error "run $folder: $name has [llength $lines] points, $rows were swept"
    }
    set data {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error "run $folder: $name line $number is not $columns numbers: '$line'"
        }
        foreach field $fields {
            if {![datafile::is_number $field]} {
                return -code error "run $folder: $name line $number holds '$field', not a number"
            }
        }
        lappend data $fields
    }
    return $data
}
