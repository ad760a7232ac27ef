# Key-value data files

namespace eval cisizer::datafile {
    namespace path ::cisizer

    variable values {}
}

# Read a key-value file
proc cisizer::datafile::read {file keys} {
    variable values
    if {![file isfile $file] || ![file readable $file]} {
        return -code error "$file: file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    # Hide every command, so that a substitution or a stray word fails.
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    foreach key $keys {
        interp alias $interp $key {} ::cisizer::datafile::record $file $key
    }

    set values {}
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    if {$failed} {
        if {[regexp {^invalid command name "(.*)"$} $message -> word]} {
            set message "$file: unknown key '$word', expected one of: [join $keys {, }]"
        } elseif {![string match "$file: *" $message]} {
            set message "$file: $message"
        }
        return -code error $message
    }
    return $values
}

# Record one key
proc cisizer::datafile::record {file key args} {
    variable values
    if {[llength $args] != 1} {
        return -code error "$file: key '$key' takes one value, got [llength $args]"
    }
    if {[dict exists $values $key]} {
        return -code error "$file: key '$key' is given twice"
    }
    dict set values $key [lindex $args 0]
    return
}

# Accept plain decimals only, because string is double also takes hex,
# nan and inf.
proc cisizer::datafile::is_number {value} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Write lines to a file
proc cisizer::datafile::write_lines {file lines} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Format figures per code
proc cisizer::datafile::code_lines {codes format} {
    set lines {}
    dict for {code figures} $codes {
        set text {}
        dict for {key value} $figures {
            lappend text $key [::format $format $value]
        }
        lappend lines [::format "        %-2s {%s}" $code $text]
    }
    return $lines
}
