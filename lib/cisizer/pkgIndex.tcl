# cisizer package index

package ifneeded cisizer 0.1 [list apply {{dir} {
    foreach file {datafile kit spec ngspice gmid process characterize predict operating size netlist bench check report} {
        source [file join $dir $file.tcl]
    }
    package provide cisizer 0.1
}} $dir]
