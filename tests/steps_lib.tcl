# Build steps for the tests

# Size the core from the committed specification and tables into a
# folder of its own, and return the sizes file
proc size_from_spec {root folder} {
    file delete -force $folder
    file mkdir $folder
    puts "size: bin/cisizer size -spec spec/cccfoa.spec -out [file tail $folder]"
    set here [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] bin/cisizer size -spec spec/cccfoa.spec -out $folder} message]
    cd $here
    if {$failed} {
        return -code error "size step failed: $message"
    }
    return [file join $folder sizes.tcl]
}

proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}
