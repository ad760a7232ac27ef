# Bias DAC cell

namespace eval cisizer::cells::dac4 {
    namespace path ::cisizer

    variable ports {VDD VSS IREF B0 B1 B2 B3 I0 IS IBUF}

    # Each role is sized at tt from the tables for its overdrive over V_T.
    # The NMOS reference is a stack of devices in series, so that its long
    # length stays inside the kit's range, and the unit legs are long for
    # matching.
    variable roles {
        unit      {type pmos l 6   overdrive 0.27}
        cascode   {type pmos l 1.5 overdrive 0.055}
        biasp     {type pmos l 8   overdrive 0.8}
        reference {type nmos l 8   overdrive 0.38 series 3}
        cascoden  {type nmos l 2   overdrive 0.1}
    }

    # switches and inverters
    variable logic {l 0.5 w 0.5 per_unit 0.25}

    # pin voltages that the benches hold: the core's IB and IS pins and the
    # buffer's IBUF pin at ss_cold, their highest over the lock corners
    variable pins {vout 1.95 vis 2.2 vbuf 0.92}

    # weights of the bits, in units
    variable weights {B0 1 B1 2 B2 4 B3 8}

    # decks with their placeholders
    variable decks {
        dc {
            supply vdd
            title "dac4 I0 at one code, the outputs held at the pin voltages"
            text {.param code=8
.param vout=@VOUT@ vis=@VIS@ vbuf=@VBUF@
.param ibase=@IBASE@ ilsb=@ILSB@

* split the code into register bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* supply, with the reference fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IREF vdd_src iref @IREF@

* outputs held at the pin voltages of the core and the buffer
VI0 i0 0 {vout}
VIS is 0 {vis}
VBUF ibuf 0 {vbuf}

* code register, held at its initial state
VCLK clk_a 0 0
ACLK [clk_a] [clk] adc_vdd
A0 q0 clk NULL NULL q0 NULL reg0
A1 q1 clk NULL NULL q1 NULL reg1
A2 q2 clk NULL NULL q2 NULL reg2
A3 q3 clk NULL NULL q3 NULL reg3
ABITS [q0 q1 q2 q3] [b0 b1 b2 b3] dac_vdd
.model reg0 d_dff(ic={bit0})
.model reg1 d_dff(ic={bit1})
.model reg2 d_dff(ic={bit2})
.model reg3 d_dff(ic={bit3})
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

@DAC@

* ideal I0 in uA, as a node voltage for the control block
VIDEAL ideal 0 {ibase+code*ilsb}
RIDEAL ideal 0 1

.control
set num_threads=1
op
let i0_ua = i(vi0)*1e6
let err_pct = 100*(i0_ua/v(ideal) - 1)
print i0_ua
print err_pct
.endc
.end
}
        }
        step {
            supply vdd
            title "dac4 step of I0 from code - 1 to code"
            text {.param code=8
.param back=0
.param level={code-back}
.param vout=@VOUT@ vis=@VIS@ vbuf=@VBUF@
.param ilsb=@ILSB@

* split the register level into bits
.param bit0={level-2*floor(level/2)}
.param bit1={floor(level/2)-2*floor(level/4)}
.param bit2={floor(level/4)-2*floor(level/8)}
.param bit3={floor(level/8)}

* supply, with the reference fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IREF vdd_src iref @IREF@

* outputs held at the pin voltages of the core and the buffer
VI0 i0 0 {vout}
VIS is 0 {vis}
VBUF ibuf 0 {vbuf}

* code register, held at its initial state
VCLK clk_a 0 0
ACLK [clk_a] [clk] adc_vdd
A0 q0 clk NULL NULL q0 NULL reg0
A1 q1 clk NULL NULL q1 NULL reg1
A2 q2 clk NULL NULL q2 NULL reg2
A3 q3 clk NULL NULL q3 NULL reg3
ABITS [q0 q1 q2 q3] [b0 b1 b2 b3] dac_vdd
.model reg0 d_dff(ic={bit0})
.model reg1 d_dff(ic={bit1})
.model reg2 d_dff(ic={bit2})
.model reg3 d_dff(ic={bit3})
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

@DAC@

* one LSB in uA, as a node voltage for the control block
VLSB lsb 0 {ilsb}
RLSB lsb 0 1

.control
set num_threads=1

* run the upper code
op
let i0_upper = i(vi0)*1e6
let lsb_ua = v(lsb)
set upper = "$&i0_upper"
set lsb = "$&lsb_ua"

* run the code below it
alterparam back=1
reset
op
let i0_lower = i(vi0)*1e6
let i0_upper = $upper
let step_lsb = (i0_upper - i0_lower)/$lsb
print step_lsb
.endc
.end
}
        }
        is {
            supply vdd
            title "dac4 I_s output"
            text {.param code=8
.param vout=@VOUT@ vis=@VIS@ vbuf=@VBUF@
.param is_target=@ISUA@

* split the code into register bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* supply, with the reference fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IREF vdd_src iref @IREF@

* outputs held at the pin voltages of the core and the buffer
VI0 i0 0 {vout}
VIS is 0 {vis}
VBUF ibuf 0 {vbuf}

* code register, held at its initial state
VCLK clk_a 0 0
ACLK [clk_a] [clk] adc_vdd
A0 q0 clk NULL NULL q0 NULL reg0
A1 q1 clk NULL NULL q1 NULL reg1
A2 q2 clk NULL NULL q2 NULL reg2
A3 q3 clk NULL NULL q3 NULL reg3
ABITS [q0 q1 q2 q3] [b0 b1 b2 b3] dac_vdd
.model reg0 d_dff(ic={bit0})
.model reg1 d_dff(ic={bit1})
.model reg2 d_dff(ic={bit2})
.model reg3 d_dff(ic={bit3})
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

@DAC@

* target I_s in uA, as a node voltage for the control block
VTARGET target 0 {is_target}
RTARGET target 0 1

.control
set num_threads=1
op
let is_ua = i(vis)*1e6
let is_err_pct = 100*(is_ua/v(target) - 1)
print is_ua
print is_err_pct
.endc
.end
}
        }
        settle {
            supply vdd
            title "dac4 code step transient"
            text {.param code=7 next=8
.param vout=@VOUT@ vis=@VIS@ vbuf=@VBUF@
.param ibase=@IBASE@
.param tclk=1u

* Gear integration, because trapezoidal integration rings in the current of
* the held output source after the switching spike
.option method=gear

* split the code into register bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}
.param next0={next-2*floor(next/2)}
.param next1={floor(next/2)-2*floor(next/4)}
.param next2={floor(next/4)-2*floor(next/8)}
.param next3={floor(next/8)}

* supply, with the reference fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IREF vdd_src iref @IREF@

* outputs held at the pin voltages of the core and the buffer
VI0 i0 0 {vout}
VIS is 0 {vis}
VBUF ibuf 0 {vbuf}

* code register, clocked once at tclk with the next code on its inputs
VCLK clk_a 0 PULSE(0 {vdd} {tclk} 1n 1n 1u 10u)
VD0 d0_a 0 {next0*vdd}
VD1 d1_a 0 {next1*vdd}
VD2 d2_a 0 {next2*vdd}
VD3 d3_a 0 {next3*vdd}
AIN [clk_a d0_a d1_a d2_a d3_a] [clk d0 d1 d2 d3] adc_vdd
A0 d0 clk NULL NULL q0 NULL reg0
A1 d1 clk NULL NULL q1 NULL reg1
A2 d2 clk NULL NULL q2 NULL reg2
A3 d3 clk NULL NULL q3 NULL reg3
ABITS [q0 q1 q2 q3] [b0 b1 b2 b3] dac_vdd
.model reg0 d_dff(ic={bit0})
.model reg1 d_dff(ic={bit1})
.model reg2 d_dff(ic={bit2})
.model reg3 d_dff(ic={bit3})
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

@DAC@

* clock time and I_base, as node voltages for the control block
VTCLK tclk_n 0 {tclk}
RTCLK tclk_n 0 1
VBASE base 0 {ibase}
RBASE base 0 1

.control
set num_threads=1
tran 0.5n 10u 0 1n

* take the final value at the end of the run
let i0 = i(vi0)*1e6
let last = length(i0) - 1
let final = i0[last]
let edge = v(tclk_n)[0]
let after = time gt edge

* find the last sample outside 1 % after the edge
let outside = abs(i0 - final) gt 0.01*final
let late = time*outside*after
let wait = vecmax(late) - edge
let settle_us = 1e6*(wait + abs(wait))/2

* find the lowest I0 after the edge and its dip below I_base
let i0min_ua = vecmin(i0 + 1e3*(1 - after))
let below = v(base)[0] - i0min_ua
let dip_ua = (below + abs(below))/2

* find the largest move of the leg gate line after the edge
let pb = v(x1.pb)
let pb_mv = 1e3*vecmax(abs(pb - pb[0])*after)
print settle_us
print dip_ua
print pb_mv
.endc
.end
}
        }
        supply {
            supply vdd
            title "dac4 supply current, the IREF source excluded"
            text {.param code=15
.param vout=@VOUT@ vis=@VIS@ vbuf=@VBUF@

* split the code into register bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* supply, with the reference fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IREF vdd_src iref @IREF@

* outputs held at the pin voltages of the core and the buffer
VI0 i0 0 {vout}
VIS is 0 {vis}
VBUF ibuf 0 {vbuf}

* code register, held at its initial state
VCLK clk_a 0 0
ACLK [clk_a] [clk] adc_vdd
A0 q0 clk NULL NULL q0 NULL reg0
A1 q1 clk NULL NULL q1 NULL reg1
A2 q2 clk NULL NULL q2 NULL reg2
A3 q3 clk NULL NULL q3 NULL reg3
ABITS [q0 q1 q2 q3] [b0 b1 b2 b3] dac_vdd
.model reg0 d_dff(ic={bit0})
.model reg1 d_dff(ic={bit1})
.model reg2 d_dff(ic={bit2})
.model reg3 d_dff(ic={bit3})
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

@DAC@

.control
set num_threads=1
op
let idd_ua = i(vidd)*1e6
print idd_ua
.endc
.end
}
        }
    }

    # bench net of each port
    variable nets {VSS vss IREF iref B0 b0 B1 b1 B2 b2 B3 b3 I0 i0 IS is IBUF ibuf}

    # relative error limits of the check, with the printed names
    variable limits {
        i0_ua     {label "I0"     limit 0.05}
        supply_ua {label "supply" limit 0.10}
    }

    # shown budget rows and units
    variable shown {i0_code % i0_step "" i0_mismatch % is_out uA settle_7_8 us settle_0_15 us supply uA}

    # rows with no prediction
    variable unpredicted {
        i0_code "I0 against I_base + code I_lsb, worst of the 16 codes (%)"
        i0_step "step between adjacent codes (I_lsb)"
        i0_mismatch "I0 at codes 0 and 15 under mismatch (%)"
        is_out "I_s output (uA)"
        settle_7_8 "settling of the 7-to-8 step within 1 % (us)"
        settle_0_15 "settling of the 0-to-15 step within 1 % (us)"
    }
}

proc cisizer::cells::dac4::title {} {
    return "4-bit bias DAC"
}

proc cisizer::cells::dac4::ports {} {
    variable ports
    return $ports
}

proc cisizer::cells::dac4::fail {message} {
    return -code error $message
}

# Count the units of each output
proc cisizer::cells::dac4::units {spec} {
    set dac [dict get $spec dac]
    set unit [dict get $dac iref_ua]
    set counts {}
    foreach {name value} [list base [dict get $dac i_base_ua] lsb [dict get $dac i_lsb_ua] \
            stand [dict get $spec i_s_ua] buffer [dict get $spec buffer ibuf_ua]] {
        dict set counts $name [expr {int(round($value / $unit))}]
    }
    return $counts
}

# Size one role at tt
proc cisizer::cells::dac4::role {inputs name current} {
    variable roles
    set role [dict get $roles $name]
    set table [dict get $inputs tables [dict get $role type]]
    set series [expr {[dict exists $role series] ? [dict get $role series] : 1}]
    set width [expr {$series * [size::table_width $table [dict get $role l] 0 $current [dict get $role overdrive]]}]
    dict create type [dict get $role type] w [size::snap_width $width 1] l [dict get $role l] series $series
}

# Add a one-finger device to the caller's devices
proc cisizer::cells::dac4::add {name type d g s b w l group} {
    upvar devices devices
    dict set devices $name [size::device $type $d $g $s $b $w $l 1 $group]
}

# Size every device
proc cisizer::cells::dac4::cell {spec dir} {
    variable weights
    variable logic
    set inputs [size::inputs $spec $dir]
    set current [dict get $spec dac iref_ua]
    set counts [units $spec]
    foreach name {unit cascode biasp reference cascoden} {
        set $name [role $inputs $name $current]
    }

    # the bias leg sink keeps the reference's W/L at a shorter length
    set sinkLength 6
    set sinkWidth [size::snap_width [expr {[dict get $reference w] * $sinkLength / ([dict get $reference l] * [dict get $reference series])}] 1]

    set devices {}

    # reference sink, a cascoded NMOS diode stack in series parts
    set count [dict get $reference series]
    foreach {stem drain} {MNR NR MNS NS} {
        for {set part 1} {$part <= $count} {incr part} {
            set top [expr {$part == 1 ? $drain : "${drain}$part"}]
            set bottom [expr {$part == $count ? "VSS" : "${drain}[expr {$part + 1}]"}]
            add ${stem}$part nmos $top NR $bottom VSS [dict get $reference w] [dict get $reference l] refn
        }
    }
    add MNRC nmos IREF IREF NR VSS [dict get $cascoden w] [dict get $cascoden l] cascn
    add MNSC nmos PB IREF NS VSS [dict get $cascoden w] [dict get $cascoden l] cascn
    add MNB nmos NB NR VSS VSS $sinkWidth $sinkLength refn
    add MNBC nmos PC IREF NB VSS [dict get $cascoden w] [dict get $cascoden l] cascn

    # PMOS reference with its cascode, and the cascode bias diode
    add MPR pmos PR PB VDD VDD [dict get $unit w] [dict get $unit l] unitp
    add MPRC pmos PB PC PR VDD [dict get $cascode w] [dict get $cascode l] cascp
    add MPB pmos PC PC VDD VDD [dict get $biasp w] [dict get $biasp l] biasp

    # unit legs: the base legs on the output, the bit legs on their steered nodes
    set leg 0
    for {set k 0} {$k < [dict get $counts base]} {incr k} {
        add MP$leg pmos P$leg PB VDD VDD [dict get $unit w] [dict get $unit l] unitp
        add MP${leg}C pmos I0 PC P$leg VDD [dict get $cascode w] [dict get $cascode l] cascp
        incr leg
    }
    dict for {bit weight} $weights {
        set node C[string index $bit 1]
        for {set k 0} {$k < $weight * [dict get $counts lsb]} {incr k} {
            add MP$leg pmos P$leg PB VDD VDD [dict get $unit w] [dict get $unit l] unitp
            add MP${leg}C pmos $node PC P$leg VDD [dict get $cascode w] [dict get $cascode l] cascp
            incr leg
        }
    }

    # I_s and buffer bias outputs
    foreach {stem pin count} [list MPS IS [dict get $counts stand] MPF IBUF [dict get $counts buffer]] {
        for {set k 1} {$k <= $count} {incr k} {
            add $stem$k pmos ${stem}N$k PB VDD VDD [dict get $unit w] [dict get $unit l] unitp
            add $stem${k}C pmos $pin PC ${stem}N$k VDD [dict get $cascode w] [dict get $cascode l] cascp
        }
    }

    # steering switches with their complement inverters
    dict for {bit weight} $weights {
        set index [string index $bit 1]
        set switch [size::snap_width [expr {max([dict get $logic w], [dict get $logic per_unit] * $weight * [dict get $counts lsb])}] 1]
        add MI${index}P pmos N$index $bit VDD VDD [dict get $logic w] [dict get $logic l] logic
        add MI${index}N nmos N$index $bit VSS VSS [dict get $logic w] [dict get $logic l] logic
        add MS${index}O pmos I0 N$index C$index VDD $switch [dict get $logic l] switch
        add MS${index}D pmos DUMP $bit C$index VDD $switch [dict get $logic l] switch
    }

    # Sink the dumped current in a copy of the core's IB diode stack, so
    # that the dump node sits near the output and a switched node barely
    # moves.
    set core [cells::cccii::core $spec $dir]
    foreach {name d g s role} {MND DUMP DUMP DS cascode_n MNDS DS DS VSS bias_n} {
        set entry [dict get $core roles $role]
        dict set devices $name [size::device nmos $d $g $s VSS [dict get $entry w] [dict get $entry l] [dict get $entry ng] dump]
    }
    dict create devices $devices counts $counts inputs $inputs unit $current
}

# predictions

# Predict I0, the supply and the settling at tt
proc cisizer::cells::dac4::predict {spec sized} {
    variable weights
    variable logic
    set unit [dict get $sized unit]
    set counts [dict get $sized counts]
    set devices [dict get $sized devices]
    set codes {}
    foreach code {0 8 15} {
        set on [dict get $counts base]
        dict for {bit weight} $weights {
            if {$code & $weight} {
                incr on [expr {$weight * [dict get $counts lsb]}]
            }
        }
        dict set codes $code [dict create i0_ua [expr {$on * $unit}]]
    }

    # Every leg runs at all times, to the output or to the dump, so the
    # supply does not depend on the code.
    set legs [expr {[dict get $counts base] + 15 * [dict get $counts lsb] + [dict get $counts stand] + [dict get $counts buffer]}]
    set supply [expr {($legs + 2) * $unit}]

    # The largest steered node settles through its output switch, with the
    # gate capacitance of its cascodes and switches on it.
    set inputs [dict get $sized inputs]
    set pmos [dict get $inputs tables pmos]
    set current [expr {8 * [dict get $counts lsb] * $unit}]
    set switch [dict get $devices MS3O]
    set vgs [gmid::vgs_at_density $pmos [dict get $switch l] 0 [expr {$current / [dict get $switch w]}]]
    set gm [expr {[gmid::lookup $pmos gm_id_1_v [dict get $switch l] 0 $vgs] * $current}]
    set cascode [dict get $devices MP1C]
    set density [expr {$unit / [dict get $cascode w]}]
    set cascodeVgs [gmid::vgs_at_density $pmos [dict get $cascode l] 0 $density]
    set node [expr {8 * [dict get $counts lsb] * [gmid::lookup $pmos cgg_w_ff_um [dict get $cascode l] 0 $cascodeVgs] * [dict get $cascode w] / 3.0
        + 2 * [gmid::lookup $pmos cgg_w_ff_um [dict get $switch l] 0 $vgs] * [dict get $switch w]}]
    set tau [expr {$node * 1e-15 / ($gm * 1e-6)}]
    dict create corner tt codes $codes supply_ua $supply settle_ns [expr {log(100.0) * $tau * 1e9}] node_ff $node gm_us $gm
}

# Size the DAC and predict its figures
proc cisizer::cells::dac4::size {spec dir} {
    set sized [cell $spec $dir]
    set counts [dict get $sized counts]
    puts [format "size: units of %g uA: base %d, lsb %d, I_s %d, IBUF %d, %d legs in all" [dict get $sized unit] \
        [dict get $counts base] [dict get $counts lsb] [dict get $counts stand] [dict get $counts buffer] \
        [expr {[dict get $counts base] + 15 * [dict get $counts lsb] + [dict get $counts stand] + [dict get $counts buffer]}]]
    foreach name {MPR MP0C MNR1 MNRC MPB MNB MS3O} {
        set entry [dict get $sized devices $name]
        puts [format "size:   %-5s %s W %.2f um L %g um" $name [dict get $entry type] [dict get $entry w] [dict get $entry l]]
    }
    set predictions [predict $spec $sized]
    dict for {code entry} [dict get $predictions codes] {
        puts [format "size: code %2d I0 %.2f uA" $code [dict get $entry i0_ua]]
    }
    puts [format "size: supply %.2f uA at every code; the 8-unit node settles to 1 %% in %.1f ns (%.1f fF over %.1f uS)" \
        [dict get $predictions supply_ua] [dict get $predictions settle_ns] [dict get $predictions node_ff] [dict get $predictions gm_us]]
    dict create devices [dict get $sized devices] predictions $predictions
}

# specification against the tables
proc cisizer::cells::dac4::check_tables {spec file dir} {
    set dac [dict get $spec dac]
    set unit [dict get $dac iref_ua]
    foreach {path value} [list dac.i_base_ua [dict get $dac i_base_ua] dac.i_lsb_ua [dict get $dac i_lsb_ua] \
            i_s_ua [dict get $spec i_s_ua] buffer.ibuf_ua [dict get $spec buffer ibuf_ua]] {
        set count [expr {$value / $unit}]
        if {abs($count - round($count)) > 1e-6 || round($count) < 1} {
            spec::fail $file $path "expected a whole number of DAC units of dac.iref_ua ([format %g $unit] uA), got [format %g $value] uA"
        }
    }
    if {[dict get $dac bits] != 4} {
        spec::fail $file dac.bits "expected the 4 bits that dac4 draws, got [dict get $dac bits]"
    }
}

# benches

proc cisizer::cells::dac4::benches {} {
    variable decks
    cells::printed $decks
}

proc cisizer::cells::dac4::instance_line {ports supply} {
    variable nets
    cells::instance_line dac4 $nets $ports $supply
}

proc cisizer::cells::dac4::decks {spec ports} {
    variable decks
    variable pins
    set values [list @VOUT@ [dict get $pins vout] @VIS@ [dict get $pins vis] @VBUF@ [dict get $pins vbuf] \
        @IBASE@ [format %g [dict get $spec dac i_base_ua]] @ILSB@ [format %g [dict get $spec dac i_lsb_ua]] \
        @ISUA@ [format %g [dict get $spec i_s_ua]] @IREF@ [bench::microamps [dict get $spec dac iref_ua]]]
    set texts {}
    dict for {name deck} $decks {
        set text [string map [concat $values [list @DAC@ [instance_line $ports [dict get $deck supply]]]] [dict get $deck text]]
        dict set texts $name [dict create title [dict get $deck title] text $text]
    }
    return $texts
}

# prediction check

proc cisizer::cells::dac4::check_runs {spec devices} {
    set corner [check::typical $spec]
    set runs {}
    foreach code {0 8 15} {
        dict set runs dc_$code [dict create bench dc corner $corner \
            title "cisizer check: dac4_dc at $corner, code $code" parameters [list code $code] probes {} printed {i0_ua}]
    }
    set supplyCorner [check::highest_supply $spec]
    dict set runs supply [dict create bench supply corner $supplyCorner \
        title "cisizer check: dac4_supply at $supplyCorner, code 15" parameters {code 15} probes {} printed {idd_ua}]
    return $runs
}

proc cisizer::cells::dac4::results {spec figures} {
    set results [dict create corner [check::typical $spec] codes {}]
    foreach code {0 8 15} {
        dict set results codes $code i0_ua [dict get $figures dc_$code i0_ua]
    }
    dict set results supply [dict create corner [check::highest_supply $spec] ua [dict get $figures supply idd_ua]]
    return $results
}

proc cisizer::cells::dac4::value_of {entry args} {
    if {[catch {dict get $entry {*}$args} value]} {
        return ""
    }
    return $value
}

proc cisizer::cells::dac4::number {path value} {
    if {![datafile::is_number $value]} {
        return -code error "$path: expected a number, got '$value'"
    }
    if {$value <= 0} {
        return -code error "$path: expected a number above 0, got '$value'"
    }
}

proc cisizer::cells::dac4::verify_predictions {spec predictions} {
    if {[catch {dict size $predictions}]} {
        return -code error "not a list of keys and values"
    }
    foreach code {0 8 15} {
        number codes.$code.i0_ua [value_of $predictions codes $code i0_ua]
    }
    number supply_ua [value_of $predictions supply_ua]
    number settle_ns [value_of $predictions settle_ns]
    return $predictions
}

proc cisizer::cells::dac4::verify_results {results} {
    if {[catch {dict size $results}] || [value_of $results corner] eq ""} {
        return -code error "corner: missing"
    }
    foreach code {0 8 15} {
        number codes.$code.i0_ua [value_of $results codes $code i0_ua]
    }
    if {[value_of $results supply corner] eq ""} {
        return -code error "supply.corner: missing"
    }
    number supply.ua [value_of $results supply ua]
    return $results
}

proc cisizer::cells::dac4::compare {predictions results} {
    set rows {}
    dict for {code entry} [dict get $results codes] {
        lappend rows [list i0_ua $code [dict get $predictions codes $code i0_ua] [dict get $entry i0_ua]]
    }
    if {[dict exists $results supply]} {
        lappend rows [list supply_ua [dict get $results supply corner] [dict get $predictions supply_ua] [dict get $results supply ua]]
    }
    return $rows
}

proc cisizer::cells::dac4::limits {} {
    variable limits
    return $limits
}

# datasheet

proc cisizer::cells::dac4::shown {} {
    variable shown
    return $shown
}

proc cisizer::cells::dac4::unpredicted {} {
    variable unpredicted
    return $unpredicted
}

proc cisizer::cells::dac4::datasheet_rows {predictions results signoff} {
    set corner [dict get $results corner]
    set rows {}
    dict for {code entry} [dict get $results codes] {
        set predicted [dict get $predictions codes $code i0_ua]
        set cells [list "I0 (uA)" "code $code, $corner" [report::value $predicted] [report::value [dict get $entry i0_ua]] \
            [report::error_text $predicted [dict get $entry i0_ua]]]
        if {$signoff ne ""} {
            lappend cells {*}[report::extracted_cells $signoff ""]
        }
        lappend rows $cells
    }
    set supply [dict get $results supply]
    set predicted [dict get $predictions supply_ua]
    set cells [list "supply current, I_s and IBUF included (uA)" [dict get $supply corner] [report::value $predicted] \
        [report::value [dict get $supply ua]] [report::error_text $predicted [dict get $supply ua]]]
    if {$signoff ne ""} {
        lappend cells {*}[report::extracted_cells $signoff supply]
    }
    lappend rows $cells
    return $rows
}
