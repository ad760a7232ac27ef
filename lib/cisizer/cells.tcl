# Cell registry

namespace eval cisizer::cells {
    namespace path ::cisizer

    # procs of every cell module, with their arguments
    variable required {
        title             {}
        ports             {}
        check_tables      {spec file dir}
        size              {spec dir}
        benches           {}
        decks             {spec ports}
        check_runs        {spec devices}
        results           {spec figures}
        verify_predictions {spec predictions}
        verify_results    {results}
        compare           {predictions results}
        limits            {}
        shown             {}
        datasheet_rows    {predictions results signoff}
        unpredicted       {}
    }

    # loaded modules, by cell name
    variable modules {}
}

# Load one cell module
proc cisizer::cells::load {file} {
    variable required
    variable modules
    set name [file rootname [file tail $file]]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        return -code error "$file: cell module name '$name' is not a lowercase word"
    }
    namespace eval ::cisizer::cells::$name {}
    if {[catch {uplevel #0 [list source $file]} message]} {
        namespace delete ::cisizer::cells::$name
        return -code error "$file: $message"
    }

    # check the interface
    dict for {procedure arguments} $required {
        set qualified ::cisizer::cells::${name}::$procedure
        if {[info procs $qualified] eq ""} {
            namespace delete ::cisizer::cells::$name
            return -code error "$file: cell $name has no proc $procedure, which every cell module gives"
        }
        if {[info args $qualified] ne $arguments} {
            namespace delete ::cisizer::cells::$name
            return -code error "$file: cell $name: proc $procedure takes '[info args $qualified]', expected '$arguments'"
        }
    }
    dict set modules $name $file
    return $name
}

# Load every module of a folder
proc cisizer::cells::load_folder {dir} {
    foreach file [lsort [glob -nocomplain -directory $dir *.tcl]] {
        load $file
    }
}

proc cisizer::cells::known {} {
    variable modules
    dict keys $modules
}

# Refuse an unknown cell
proc cisizer::cells::require {name} {
    variable modules
    if {![dict exists $modules $name]} {
        return -code error "unknown cell '$name', expected one of: [join [known] {, }]"
    }
    return $name
}

# Call a cell's proc
proc cisizer::cells::call {name procedure args} {
    require $name
    tailcall ::cisizer::cells::${name}::$procedure {*}$args
}

# Pick the cells of a step
proc cisizer::cells::pick {spec cell} {
    if {$cell eq ""} {
        return [dict get $spec cells]
    }
    list [require $cell]
}

# List the figures of each deck, from its print lines
proc cisizer::cells::printed {decks} {
    set benches {}
    dict for {name deck} $decks {
        set figures {}
        foreach {- figure} [regexp -all -inline -line {^print\s+(\w+)\s*$} [dict get $deck text]] {
            lappend figures $figure
        }
        dict set benches $name $figures
    }
    return $benches
}

# Build a cell's instance line, each port on its bench net and VDD on the
# deck's supply net
proc cisizer::cells::instance_line {cell nets ports supply} {
    set wanted [lsort [list VDD {*}[dict keys $nets]]]
    if {[lsort $ports] ne $wanted} {
        return -code error "ports '$ports' are not the ports [join $wanted {, }]"
    }
    set pins [lmap port $ports {
        expr {$port eq "VDD" ? $supply : [dict get $nets $port]}
    }]
    return "X1 [join $pins] $cell"
}
