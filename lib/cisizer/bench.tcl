# CCCII+ core benches

namespace eval cisizer::bench {
    namespace path ::cisizer

    # decks with their placeholders
    variable decks {
        rx {
            supply vdd_src
            title "cccii X resistance at the lowest and highest bias"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X driven by a small current
VY y 0 @VCM@
VZ z 0 @VCM@
IX 0 x dc 0 ac 1
@CORE@

.control
set num_threads=1
ac lin 1 10k 10k
let rx_low = real(v(x))
alterparam ibias=@IHIGH@
reset
ac lin 1 10k 10k
let rx_high = real(v(x))
let rx_low_kohm = ac1.rx_low/1000
let rx_high_kohm = rx_high/1000
let ratio = ac1.rx_low/rx_high
print rx_low_kohm
print rx_high_kohm
print ratio
.endc
.end
}
        }
        offset {
            supply vdd
            title "cccii offset and Z current with X unloaded"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X open
VY y 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let vos_mv = (v(x) - v(y))*1000
let zdc_ratio = i(vz)/@IB0[dc]
print vos_mv
print zdc_ratio
.endc
.end
}
        }
        alpha {
            supply vdd_src
            title "cccii current gain from X to Z"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X driven by a current
VY y 0 @VCM@
VZ z 0 @VCM@
IX 0 x dc 0 ac 1
@CORE@

.control
set num_threads=1
ac lin 1 100k 100k
* I_X is 1 A into X, and a CCCII+ pulls I_Z into Z, out of VZ
let alpha = -real(i(vz))
print alpha
.endc
.end
}
        }
        zout {
            supply vdd_src
            title "cccii output resistance at Z"
            text {.param ibias=@IHIGH@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* X and Y at VCM, Z driven by a small voltage
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 dc @VCM@ ac 1
@CORE@

.control
set num_threads=1
ac lin 1 10 10
let rz_mohm = -1e-6/real(i(vz))
print rz_mohm
.endc
.end
}
        }
        phase {
            supply vdd_src
            title "cccii phase of I_Z over V_Y"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* X and Z at VCM, Y driven
VY y 0 dc @VCM@ ac 1
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
ac dec 50 10k 500k
let phase = 180/pi*cph(i(vz))
let shift_deg = vecmax(abs(phase - phase[0]))
let gain_us = mag(i(vz)[0])*1e6
print shift_deg
print gain_us
.endc
.end
}
        }
        supply {
            supply vdd
            title "cccii supply current"
            text {.param ibias=@IHIGH@

* supply and bias, the bias sources fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* ports at VCM
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let idd_ua = i(vidd)*1e6
print idd_ua
.endc
.end
}
        }
        headroom {
            supply vdd_src
            title "cccii drain-source room of the devices that run short of it"
            text {.param ibias=@IHIGH@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* ports at VCM
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let vsd_source_v = v(vdd_src) - v(x1.g1)
let vds_sink_v = v(x1.g2)
let vds_m3_v = v(x1.pd) - v(x)
let vsd_m4_v = v(x) - v(x1.nd)
let vds_ncasc_v = v(z) - v(x1.nc)
let vsd_pcasc_v = v(x1.pc) - v(z)
let min_v = vecmin(vsd_source_v)
if vds_sink_v < min_v
  let min_v = vds_sink_v
end
if vds_m3_v < min_v
  let min_v = vds_m3_v
end
if vsd_m4_v < min_v
  let min_v = vsd_m4_v
end
if vds_ncasc_v < min_v
  let min_v = vds_ncasc_v
end
if vsd_pcasc_v < min_v
  let min_v = vsd_pcasc_v
end
print vsd_source_v
print vds_sink_v
print vds_m3_v
print vsd_m4_v
print vds_ncasc_v
print vsd_pcasc_v
print min_v
.endc
.end
}
        }
    }

    # bench net of each port
    variable nets {VSS vss Y y X x Z z IB ib IS is}
}

# Format a deck current
proc cisizer::bench::microamps {value} {
    return "[format %g $value]u"
}

# Return the end-code currents
proc cisizer::bench::code_currents {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    list [dict get $dac i_base_ua] \
        [expr {[dict get $dac i_base_ua] + $top * [dict get $dac i_lsb_ua]}]
}

# Build the core instance line
proc cisizer::bench::core_line {sizesFile ports supply} {
    variable nets
    set wanted [lsort [list VDD {*}[dict keys $nets]]]
    if {[lsort $ports] ne $wanted} {
        return -code error "$sizesFile: cccii_ports '$ports' are not the ports [join $wanted {, }]"
    }
    set pins [lmap port $ports {
        expr {$port eq "VDD" ? $supply : [dict get $nets $port]}
    }]
    return "X1 [join $pins] cccii"
}

# Fill in every deck
proc cisizer::bench::texts {spec specFile sizesFile} {
    variable decks
    lassign [netlist::read_sizes $sizesFile] ports
    lassign [code_currents $spec] low high
    set header "* Generated by bin/cisizer bench from [characterize::spec_name $specFile]\
        and [characterize::spec_name $sizesFile]. Do not edit."
    set texts {}
    dict for {name deck} $decks {
        set values [list \
            @VCM@ [format %g [dict get $spec vcm_v]] \
            @IS@ [microamps [dict get $spec i_s_ua]] \
            @ILOW@ [microamps $low] \
            @IHIGH@ [microamps $high] \
            @CORE@ [core_line $sizesFile $ports [dict get $deck supply]]]
        set body [string map $values [dict get $deck text]]
        dict set texts cccii_$name.sp "* [dict get $deck title]\n$header\n$body"
    }
    return $texts
}

# Write every bench
proc cisizer::bench::run {spec specFile sizesFile out} {
    set folder [file join $out benches]
    file mkdir $folder
    dict for {name text} [texts $spec $specFile $sizesFile] {
        set file [file join $folder $name]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
        puts "bench: wrote $file"
    }
}
