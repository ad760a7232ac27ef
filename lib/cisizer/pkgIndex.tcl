# cisizer package index

package ifneeded cisizer 0.1 [list apply {{dir} {
    foreach file {datafile kit spec ngspice gmid process characterize operating size netlist bench check report cells inductor} {
        source [file join $dir $file.tcl]
    }
    cisizer::cells::load_folder [file join $dir cells]
    package provide cisizer 0.1
}} $dir]
