# input_stage: A1 and A2 mirrored about the gain network
source [file join [file dirname [info script]] draw.tcl]

# Take both cells from their GDS as drawn. Read back from .mag, their generated devices were rescaled
# when the top was written, which broke every contact array.
gds readonly true
gds read ../opamp_in.gds
gds read ../gain_network.gds

# room between the cells for the jogs of OUT and INN
set gap 10.0

set amplifier [cell_ports opamp_in {VDD VSS INP INN OUT IBIAS TRIMP TRIMN}]
set network [cell_ports gain_network {VSS OUT1 FB1 FB2 OUT2}]

# place a cell with its box's lower-left corner at x 0; flipped left to right when asked
proc place {cell name x flip} {
    box ${x}um 0um ${x}um 0um
    getcell $cell
    if {$flip} {
        sideways
    }
    identify $name
    select clear
}

# a port rectangle moved into the top cell
proc moved {ports name x flip} {
    lassign [dict get $ports box] left bottom right top
    lassign [dict get $ports $name] x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x + $right - $x2}] [expr {$y1 - $bottom}] [expr {$x + $right - $x1}] [expr {$y2 - $bottom}]]
    }
    return [list [expr {$x + $x1 - $left}] [expr {$y1 - $bottom}] [expr {$x + $x2 - $left}] [expr {$y2 - $bottom}]]
}

load input_stage -force

# A1, the gain network, and A2 flipped so that both face the network
lassign [dict get $amplifier box] left bottom right top
set amplifier_width [expr {$right - $left}]
set amplifier_height [expr {$top - $bottom}]
lassign [dict get $network box] left bottom right top
set network_width [expr {$right - $left}]
set network_x [expr {$amplifier_width + $gap}]
set a2_x [expr {$network_x + $network_width + $gap}]
place opamp_in A1 0 0
place gain_network GAIN $network_x 0
place opamp_in A2 $a2_x 1
set width [expr {$a2_x + $amplifier_width}]

# join one pin of an amplifier to one of the network on metal3, with a vertical jog at jog_x on
# the jog layer
proc join_pins {from to jog_x jog_layer} {
    lassign $from fx1 fy1 fx2 fy2
    lassign $to tx1 ty1 tx2 ty2
    set w [expr {min($fy2 - $fy1, $ty2 - $ty1)}]
    set half [expr {$w / 2.0}]
    set fy [expr {($fy1 + $fy2) / 2.0}]
    set ty [expr {($ty1 + $ty2) / 2.0}]
    set fx [expr {($fx1 + $fx2) / 2.0}]
    set tx [expr {($tx1 + $tx2) / 2.0}]
    wire metal3 $w $fx $fy $jog_x $fy
    wire $jog_layer $w $jog_x $fy $jog_x $ty
    wire metal3 $w $jog_x $ty $tx $ty
    if {$jog_layer ne "metal3"} {
        foreach y [list $fy $ty] {
            via metal3 $jog_layer [expr {$jog_x - $half + 0.1}] [expr {$y - $half + 0.1}] \
                [expr {$jog_x + $half - 0.1}] [expr {$y + $half - 0.1}]
        }
    }
}

# OUT and INN of each amplifier to the network, mirror images of each other. INN leaves the
# amplifier below OUT and enters the network above it, so its jog is on metal4, nearer the
# amplifier, and passes over the OUT wire.
set quarter [expr {$gap / 4.0}]
foreach {side x flip near} [list 1 0 0 $amplifier_width 2 $a2_x 1 $a2_x] {
    if {$side == 1} {
        set inn_jog [expr {$near + $quarter}]
        set out_jog [expr {$near + 3 * $quarter}]
    } else {
        set inn_jog [expr {$near - $quarter}]
        set out_jog [expr {$near - 3 * $quarter}]
    }
    join_pins [moved $amplifier OUT $x $flip] [moved $network OUT$side $network_x 0] $out_jog metal3
    join_pins [moved $amplifier INN $x $flip] [moved $network FB$side $network_x 0] $inn_jog metal4
    lassign [moved $amplifier OUT $x $flip] - low - high
    set out_x($side) $out_jog
    set out_y($side) [expr {($low + $high) / 2.0}]
}

# OUT1 and OUT2 up the gaps to the top edge, on metal4 over the FB wire and metal3 at the edge
set top [lindex [moved $amplifier VDD 0 0] 3]
set hop [expr {$top - 18.0}]
foreach side {1 2} {
    set x $out_x($side)
    wire metal4 2.0 $x $out_y($side) $x $hop
    foreach y [list $out_y($side) $hop] {
        via metal3 metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    wire metal3 2.0 $x $hop $x [expr {$top - 1.0}]
    pin OUT$side metal3 [expr {$x - 1.0}] [expr {$top - 2.0}] [expr {$x + 1.0}] $top
}

# rails over the full width
lassign [moved $amplifier VDD 0 0] x1 y1 x2 y2
pin VDD metal2 0 $y1 $width $y2
lassign [moved $amplifier VSS 0 0] x1 y1 x2 y2
pin VSS metal2 0 $y1 $width $y2

# bottom-edge ports, on the amplifiers' own pins
foreach {side x flip} [list 1 0 0 2 $a2_x 1] {
    foreach {name port} [list INP [expr {$side == 1 ? "INP" : "INN"}] IBIAS IB_A$side TRIMP TRIMP$side TRIMN TRIMN$side] {
        pin $port metal3 {*}[moved $amplifier $name $x $flip]
    }
}

finish input_stage
quit -noprompt
