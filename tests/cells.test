# Cell modules and the -cell option

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
source [file join $root tests steps_lib.tcl]
cd $root
set cases [file join $root tests cases]
set scratch [file join $root build tests cells]
file delete -force $scratch
file mkdir $scratch

# Run the command, returning its exit status and output
proc cisizer_run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bin cisizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# List the files under a folder, relative to it
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            foreach inner [files_under $path] {
                lappend found [file join [file tail $path] $inner]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    lsort $found
}

# Read the cells of a generated file
proc cells_of {file variable} {
    dict keys [lindex [cisizer::netlist::read_variables $file [list $variable]] 0]
}

# Make an empty output folder
proc fresh {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Write the default specification with its cells replaced
proc spec_cells {cells} {
    set text [read_text spec/cccfoa.spec]
    if {![regsub -line {^cells .*$} $text "cells {$cells}" changed]} {
        error "the default specification names no cells"
    }
    makeFile $changed cells_case.spec
}

# registry
test cells-1.1 {the registry loads the core's and the buffer's modules from lib/cisizer/cells} {
    list [cisizer::cells::known] [cisizer::cells::call cccii title] [cisizer::cells::call cccii ports] \
        [cisizer::cells::call bobuf title] [cisizer::cells::call bobuf ports]
} {{bobuf cccii dac4} {CCCII+ core} {VDD VSS Y X Z IB IS} {balanced buffer} {VDD VSS IN VCM WP WN IBUF}}

test cells-1.2 {an unknown cell fails every step with one line naming it and the known cells} -body {
    set results {}
    foreach step {size netlist bench check report} {
        puts "cells test: bin/cisizer $step -cell nocell"
        lappend results [cisizer_run $step -cell nocell]
    }
    lsort -unique $results
} -output * -match glob -result {{1 {cisizer: unknown cell 'nocell', expected one of: bobuf, cccii, dac4}}}

test cells-1.3 {an unknown cell is refused before any file is written} {
    set out [fresh unknown]
    lassign [cisizer_run size -cell nocell -out $out] status
    list $status [files_under $out]
} {1 {}}

test cells-2.1 {a module without a required proc fails at load and names the proc} -body {
    list [catch {cisizer::cells::load [file join $cases cells_no_limits.tcl]} message] \
        [string match "*cells_no_limits.tcl: cell cells_no_limits has no proc limits, which every cell module gives" $message] \
        [cisizer::cells::known] [namespace exists ::cisizer::cells::cells_no_limits]
} -result {1 1 {bobuf cccii dac4} 0}

test cells-2.2 {every required proc of the core's and the buffer's modules takes the arguments of the interface} {
    set wrong {}
    foreach cell {cccii bobuf} {
        dict for {procedure arguments} $cisizer::cells::required {
            if {[info args ::cisizer::cells::${cell}::$procedure] ne $arguments} {
                lappend wrong $cell.$procedure
            }
        }
    }
    set wrong
} {}

# the -cell option and no -cell, on the core
test cells-3.1 {size, netlist and bench with -cell cccii write only that cell's files} -body {
    set out [fresh core_only]
    foreach step {size netlist bench} {
        puts "cells test: bin/cisizer $step -cell cccii"
        set extra [expr {$step eq "size" ? {} : [list -sizes [file join $out sizes.tcl]]}]
        lassign [cisizer_run $step -cell cccii {*}$extra -out $out] status output
        if {$status} {
            error "$step failed: $output"
        }
    }
    list [files_under $out] [cells_of [file join $out sizes.tcl] cells] \
        [cells_of [file join $out predictions.tcl] predictions]
} -output * -match glob -result {{benches/cccii_alpha.sp benches/cccii_headroom.sp benches/cccii_offset.sp benches/cccii_phase.sp benches/cccii_rx.sp benches/cccii_supply.sp benches/cccii_zout.sp cells/cccii.spice predictions.tcl sizes.tcl} cccii cccii}

test cells-3.2 {without -cell the steps write every cell of the specification} -body {
    set out [fresh every_cell]
    foreach step {size netlist} {
        puts "cells test: bin/cisizer $step"
        set extra [expr {$step eq "size" ? {} : [list -sizes [file join $out sizes.tcl]]}]
        lassign [cisizer_run $step {*}$extra -out $out] status output
        if {$status} {
            error "$step failed: $output"
        }
    }
    list [dict get [cisizer::spec::read spec/cccfoa.spec] cells] [cells_of [file join $out sizes.tcl] cells] \
        [files_under [file join $out cells]]
} -output * -match glob -result {{cccii bobuf dac4} {cccii bobuf dac4} {bobuf.spice cccii.spice dac4.spice}}

# two cells, with the test cell loaded
cisizer::cells::load [file join $cases cells_twin.tcl]
set twoFile [spec_cells {cccii cells_twin}]
set two [cisizer::spec::read $twoFile]

test cells-4.1 {the specification takes a loaded test cell} {
    list [cisizer::cells::known] [dict get $two cells]
} {{bobuf cccii dac4 cells_twin} {cccii cells_twin}}

test cells-4.2 {size of one cell writes that cell only, and a later size of the other keeps it} -body {
    set out [fresh two_cells]
    cisizer::size::run $twoFile $out cells_twin
    set first [list [files_under $out] [cells_of [file join $out sizes.tcl] cells] \
        [cells_of [file join $out predictions.tcl] predictions]]
    cisizer::size::run $twoFile $out cccii
    list $first [cells_of [file join $out sizes.tcl] cells] [cells_of [file join $out predictions.tcl] predictions]
} -output * -match glob -result {{{predictions.tcl sizes.tcl} cells_twin cells_twin} {cells_twin cccii} {cells_twin cccii}}

test cells-4.3 {netlist and bench of one cell write only that cell's files} -body {
    set sizes [file join $out sizes.tcl]
    cisizer::netlist::run $sizes $out [cisizer::cells::pick $two cells_twin]
    cisizer::bench::run $two $twoFile $sizes $out [cisizer::cells::pick $two cells_twin]
    list [files_under [file join $out cells]] [files_under [file join $out benches]] \
        [lindex [split [read_text [file join $out cells cells_twin.spice]] \n] 2]
} -output * -match glob -result {cells_twin.spice cells_twin_dc.sp {.subckt cells_twin VDD VSS A}}

test cells-4.4 {netlist and bench without a cell write every cell of the specification} -body {
    cisizer::netlist::run $sizes $out [cisizer::cells::pick $two ""]
    cisizer::bench::run $two $twoFile $sizes $out [cisizer::cells::pick $two ""]
    list [files_under [file join $out cells]] [llength [files_under [file join $out benches]]]
} -output * -match glob -result {{cccii.spice cells_twin.spice} 8}

test cells-4.5 {the test cell's row figures come from its module} {
    cisizer::spec::benches cells_twin
} {dc va_v}

cleanupTests
