# Bias DAC layout

drc off
source [file join [file dirname [info script]] lib rows.tcl]
source [file join [file dirname [info script]] lib sizes.tcl]
set output [sizes::output dac4]

# The unit array is point-symmetric about its centre, where MPR and the
# base leg MP0 face each other across the middle tap, and every bit keeps
# its centroid there. A tap splits every wide PMOS row, because no P+ in
# the well may lie more than 20 um from a tie (LU.a).
set floorplan {
    {
        {name unitp rows {
            {MP8 MP4 MPS1 TAP MP9 MPF1 MP10}
            {MP5 MP2 MPR TAP MP1 MPS2 MP11}
            {MP12 MPS3 MPS5 TAP MP0 MP3 MP6}
            {MP13 MPF2 MP14 TAP MPS4 MP7 MP15}
        }}
    }
    {
        {name cascp rows {
            {MP8C MP4C MPS1C MP9C MPF1C MP10C TAP MP5C MP2C MPRC MP1C MPS2C MP11C}
            {MP12C MPS3C MPS5C MP0C MP3C MP6C TAP MP13C MPF2C MP14C MPS4C MP7C MP15C}
        }}
        {name switch rows {
            {MS0O MS1O MS2O MS3O}
            {MS0D MS1D MS2D MS3D}
        }}
        {name logicp rows {{MI0P MI1P MI2P MI3P} {MPB}}}
    }
    {
        {name refn rows {
            {MNR1 MNS1 MNR2 MNS2}
            {MNS3 MNR3 MNB}
        }}
        {name cascn rows {{MNRC MNSC MNBC}}}
        {name logicn rows {{MI0N MI1N MI2N MI3N}}}
        {name dump rows {{MND} {MNDS}}}
    }
}

# Draw and write the cell
proc draw_cell {devices ports floorplan output} {
    puts "dac4 layout: drawing [dict size $devices] devices"
    rows::build dac4_draw $devices $ports $floorplan
    lassign [rows::write dac4_draw dac4 $output] - - width height
    puts [format "dac4 layout: %.2f um x %.2f um drawn, %.0f um2, written to %s" \
        [expr {$width / 200.0}] [expr {$height / 200.0}] [expr {$width * $height / 40000.0}] $output]
}

# Leave Magic with a failing status on any error, so that make stops
if {[catch {
    lassign [sizes::read dac4] ports devices
    draw_cell $devices $ports $floorplan $output
} message]} {
    puts stderr "dac4 layout: $message"
    exit 1
}
quit -noprompt
