# ina: the whole macro
source [file join [file dirname [info script]] draw.tcl]

# Take every cell from its GDS as drawn, as input_stage does.
gds readonly true
foreach cell {input_stage opamp_out diff_network bias trim_dac} {
    gds read ../$cell.gds
}

set stage [cell_ports input_stage {VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP1 TRIMN1 TRIMP2 TRIMN2}]
set amplifier [cell_ports opamp_out {VDD VSS INP INN OUT IBIAS}]
set network [cell_ports diff_network {VSS IN1 IN2 NEG POS OUT REF}]
set bias [cell_ports bias {VDD VSS IB_A1 IB_A2 IB_A3 IB_TRIM IB_TRIM2}]
set trim [cell_ports trim_dac {VDD VSS REF VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN}]

load ina -force

# floorplan in um
# The input stage and the difference network stand in the upper row on a common VSS rail. Below the
# input stage, the trim cells sit under A1 and toward A2 on the VSS strap, with room for the clock
# logic between them. Under the difference network, A3 stands on the bias, so that A3's output
# reaches the right edge directly. The channel between the rows carries the inputs, the trim outputs,
# the bias currents, REF and A3's inputs; the channel above the input stage carries OUT1 and OUT2.
set strap 12.0
set margin 10.0
set gap 10.0
set side_gap 22.0
set stack_gap 3.0
set top_channel 9.0
set right_margin 11.0

proc size {ports} {
    lassign [dict get $ports box] left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}
lassign [size $stage] stage_w stage_h
lassign [size $amplifier] a3_w a3_h
lassign [size $network] net_w net_h
lassign [size $bias] bias_w bias_h
lassign [size $trim] trim_w trim_h

set stage_x $margin
set net_x [expr {$stage_x + $stage_w + $gap}]
set net_right [expr {$net_x + $net_w}]
set width [expr {$net_right + $right_margin}]
set a3_x [expr {$net_right - $a3_w}]
set bias_x $a3_x
set bias_y $strap
set a3_y [expr {$bias_y + $bias_h + $stack_gap}]
set a3_top [expr {$a3_y + $a3_h}]
set trim_y $strap
set trim_top [expr {$trim_y + $trim_h}]
set trim1_x $margin
set trim2_x [expr {$a3_x - $side_gap - $trim_w}]
if {$trim2_x < $trim1_x + $trim_w + 60.0} {
    error "ina: no room for the clock logic between the trim cells"
}

# channel tracks on metal4, from the trim cells' top up. REF, POS and NEG pass over A3's top without
# a via, and the bias currents end beside A3. INN, the trim outputs and IB_A2 rise to the input stage
# over A3, so their tracks must clear A3's box.
set track_y [expr {$trim_top + 2.0}]
foreach name {ref pos neg ib_a1 ib_trim1 ib_trim2 shield_low inp inn shield_high outp outn ib_a2} {
    set track($name) $track_y
    set track_y [expr {$track_y + 2.0}]
}
foreach name {inn outp outn ib_a2} {
    if {$track($name) - 0.5 < $a3_top} {
        error "ina: the $name track rises to the input stage over A3"
    }
}
set stage_y $track_y
set stage_top [expr {$stage_y + $stage_h}]
set height [expr {$stage_top + $top_channel + $strap}]

# place a cell with its box's lower-left corner at x y
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select clear
}

# a port rectangle of a placed cell, and its centre
proc at {ports name x y} {
    lassign [dict get $ports box] left bottom
    lassign [dict get $ports $name] x1 y1 x2 y2
    return [list [expr {$x + $x1 - $left}] [expr {$y + $y1 - $bottom}] [expr {$x + $x2 - $left}] [expr {$y + $y2 - $bottom}]]
}
proc mid_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}
proc mid_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

place input_stage XIN $stage_x $stage_y
place diff_network XDIFF $net_x $stage_y
place opamp_out XA3 $a3_x $a3_y
place bias XBIAS $bias_x $bias_y
place trim_dac XTRIM1 $trim1_x $trim_y
place trim_dac XTRIM2 $trim2_x $trim_y

# turn between metal3 and metal4, or drop through several layers, at one point
proc turn {x y} {
    via metal3 metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc drop {from to x y} {
    via $from $to [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# metal3 from a pin at x y1 to a metal4 track at y2, and along the track to x2
proc leg {x y1 y2 x2} {
    wire metal3 1.0 $x $y1 $x $y2
    turn $x $y2
    if {$x != $x2} {
        wire metal4 1.0 $x $y2 $x2 $y2
    }
}

# VSS: the strap along the bottom on metal2 and metal5, the upper row's rail, and metal2 down both sides
rect metal2 0 0 $width $strap
rect metal5 0 0 $width $strap
lassign [at $stage VSS $stage_x $stage_y] - rail_low - rail_high
rect metal2 0 $rail_low $width $rail_high
rect metal2 0 0 4.0 $rail_high
rect metal2 [expr {$width - 4.0}] 0 $width $rail_high

# A3's rail down to the strap beside the bias, clear of the IB_A3 route
lassign [at $amplifier VSS $a3_x $a3_y] - a3_vss_low - a3_vss_high
rect metal2 [expr {$bias_x + $bias_w + 15.0}] 0 $width [expr {($a3_vss_low + $a3_vss_high) / 2.0}]

# VDD: a plate over the input stage's rail up to the strap along the top, on metal2 and metal5
set plate [lindex [at $stage VDD $stage_x $stage_y] 1]
if {$net_h + 1.0 > $plate - $stage_y} {
    error "ina: the difference network reaches the VDD plate"
}
rect metal2 0 $plate $width $height
rect metal5 0 [expr {$height - $strap}] $width $height

# lower row's VDD: the trim rails joined over the clock room and taken up the left side on metal4,
# and a metal2 spine beside A3 that joins the bias's rail and A3's rail to them
lassign [at $trim VDD $trim1_x $trim_y] - trim_vdd_low - trim_vdd_high
set spine_left [expr {$a3_x - 4.8}]
set spine_right [expr {$a3_x - 2.3}]
lassign [at $bias VDD $bias_x $bias_y] - bias_vdd_low - bias_vdd_high
lassign [at $amplifier VDD $a3_x $a3_y] - a3_vdd_low - a3_vdd_high
rect metal2 5.0 $trim_vdd_low $spine_right $trim_vdd_high
rect metal2 $spine_left $bias_vdd_low $spine_right $a3_vdd_high
rect metal2 $spine_left $bias_vdd_low [expr {$bias_x + 0.5}] $bias_vdd_high
rect metal2 $spine_left $a3_vdd_low [expr {$a3_x + 0.5}] $a3_vdd_high
rect metal4 5.0 $trim_vdd_low 9.0 $height
via metal2 metal4 5.3 [expr {$trim_vdd_low + 0.3}] 8.7 [expr {$trim_vdd_high - 0.3}]

# I/O pins: TRIM0 to TRIM5 straight down from XTRIM1, and the inputs at the left edge between VSS lines
set trim_pins {}
for {set k 0} {$k <= 5} {incr k} {
    set rect [at $trim TRIM$k $trim1_x $trim_y]
    set x [mid_x $rect]
    lappend trim_pins $x
    rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [lindex $rect 3]
    pin TRIM$k metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.5
}

set inn_end [mid_x [at $stage INN $stage_x $stage_y]]
foreach name {shield_low shield_high} {
    set y $track($name)
    rect metal3 0 [expr {$y - 0.5}] 12.5 [expr {$y + 0.5}]
    drop metal2 metal3 2.0 $y
    turn 12.0 $y
    wire metal4 1.0 12.0 $y [expr {$inn_end + 5.0}] $y
}
foreach name {INP INN} {
    set y $track([string tolower $name])
    pin $name metal3 0 [expr {$y - 0.5}] 12.5 [expr {$y + 0.5}]
    turn 12.0 $y
}

# INP to A1 and XTRIM1, INN to A2 and XTRIM2
set x_vcm1 [mid_x [at $trim VCM $trim1_x $trim_y]]
set x_vcm2 [mid_x [at $trim VCM $trim2_x $trim_y]]
set x_inp [mid_x [at $stage INP $stage_x $stage_y]]
wire metal4 1.0 12.0 $track(inp) [expr {max($x_vcm1, $x_inp)}] $track(inp)
leg $x_inp [expr {$stage_y + 1.0}] $track(inp) $x_inp
leg $x_vcm1 [expr {$trim_top - 1.0}] $track(inp) $x_vcm1
wire metal4 1.0 12.0 $track(inn) [expr {max($x_vcm2, $inn_end)}] $track(inn)
leg $inn_end [expr {$stage_y + 1.0}] $track(inn) $inn_end
leg $x_vcm2 [expr {$trim_top - 1.0}] $track(inn) $x_vcm2

# trim outputs up to the first-stage nodes; both cells share the two tracks, side by side
foreach {side x} [list 1 $trim1_x 2 $trim2_x] {
    foreach {output node} {OUTP TRIMP OUTN TRIMN} {
        set from [mid_x [at $trim $output $x $trim_y]]
        set to [mid_x [at $stage $node$side $stage_x $stage_y]]
        set y $track([string tolower $output])
        leg $from [expr {$trim_top - 1.0}] $y $to
        leg $to [expr {$stage_y + 1.0}] $y $to
    }
}

# bias currents: out of the bias's left edge into the gap beside A3, up to their tracks and along
# them to the sinks. A pin higher on the edge rises nearer the bias, so no wire crosses another.
set ref_drop [expr {$trim2_x + $trim_w + 1.7}]
set rise $ref_drop
foreach {port track_name sink_ports sink_name sink_x sink_y sink_side} [list \
        IB_A1 ib_a1 $stage IB_A1 $stage_x $stage_y top \
        IB_A2 ib_a2 $stage IB_A2 $stage_x $stage_y top \
        IB_TRIM ib_trim1 $trim IBIAS $trim1_x $trim_y bottom \
        IB_TRIM2 ib_trim2 $trim IBIAS $trim2_x $trim_y bottom] {
    set rise [expr {$rise + 1.5}]
    set rect [at $bias $port $bias_x $bias_y]
    set y [mid_y $rect]
    wire metal3 0.6 $rise $y [lindex $rect 2] $y
    wire metal3 0.6 $rise $y $rise $track($track_name)
    turn $rise $track($track_name)
    set x [mid_x [at $sink_ports $sink_name $sink_x $sink_y]]
    wire metal4 1.0 $x $track($track_name) $rise $track($track_name)
    if {$sink_side eq "top"} {
        leg $x [expr {$stage_y + 1.0}] $track($track_name) $x
    } else {
        leg $x [expr {$trim_top - 1.0}] $track($track_name) $x
    }
}

# IB_A3 out of the bias's right edge and back under A3 to its IBIAS port
set rect [at $bias IB_A3 $bias_x $bias_y]
set y [mid_y $rect]
set x [expr {$bias_x + $bias_w + 3.5}]
set under [expr {$bias_y + $bias_h + $stack_gap / 2.0}]
set sink [mid_x [at $amplifier IBIAS $a3_x $a3_y]]
wire metal3 0.6 [lindex $rect 0] $y $x $y
wire metal3 0.6 $x $y $x $under
wire metal3 0.6 $x $under $sink $under
wire metal3 0.6 $sink $under $sink [expr {$a3_y + 1.0}]

# XTRIM2 held at code 32: TRIM0 to TRIM4 down onto its VSS rail, TRIM5 under the cell and up to VDD
for {set k 0} {$k <= 4} {incr k} {
    set rect [at $trim TRIM$k $trim2_x $trim_y]
    via metal2 metal3 [expr {[mid_x $rect] - 0.15}] [expr {[mid_y $rect] - 0.15}] [expr {[mid_x $rect] + 0.15}] [expr {[mid_y $rect] + 0.15}]
}
set rect [at $trim TRIM5 $trim2_x $trim_y]
set x [mid_x $rect]
set turn_x [expr {$trim2_x - 5.0}]
wire metal3 1.0 $x [lindex $rect 3] $x 6.0
wire metal3 1.0 $x 6.0 $turn_x 6.0
wire metal3 1.0 $turn_x 6.0 $turn_x [expr {($trim_vdd_low + $trim_vdd_high) / 2.0}]
drop metal2 metal3 $turn_x [expr {($trim_vdd_low + $trim_vdd_high) / 2.0}]

# outputs of the input stage over its top into the difference network
set upper_low [expr {$stage_top + 2.5}]
set upper_high [expr {$stage_top + 5.5}]
set descent(1) [expr {$stage_x + $stage_w + 3.5}]
set descent(2) [expr {$stage_x + $stage_w + 6.5}]
foreach {side level} [list 1 $upper_low 2 $upper_high] {
    set x [mid_x [at $stage OUT$side $stage_x $stage_y]]
    wire metal3 1.0 $x [expr {$stage_top - 1.0}] $x $level
    turn $x $level
    wire metal4 1.0 $x $level $descent($side) $level
    set rect [at $network IN$side $net_x $stage_y]
    wire metal4 1.0 $descent($side) $level $descent($side) [mid_y $rect]
    turn $descent($side) [mid_y $rect]
    wire metal3 1.0 $descent($side) [mid_y $rect] [lindex $rect 2] [mid_y $rect]
}

# the difference network's ports out to metal4 lines down the right margin
set vertical(NEG) [expr {$net_right + 1.7}]
set vertical(POS) [expr {$net_right + 3.7}]
set vertical(REF) [expr {$net_right + 5.7}]
set vertical(OUT) [expr {$net_right + 7.7}]
foreach port {NEG POS REF OUT} {
    set rect [at $network $port $net_x $stage_y]
    set x $vertical($port)
    set top($port) [mid_y $rect]
    wire metal3 1.0 [lindex $rect 0] [mid_y $rect] $x [mid_y $rect]
    turn $x [mid_y $rect]
}

# NEG and POS down the margin, along the lower tier over A3's top, and down beside A3 to its inputs.
# POS leaves the margin below NEG and drops further from A3, so neither crosses the other.
foreach {port target drop_x} [list NEG INN [expr {$a3_x - 7.3}] POS INP [expr {$a3_x - 10.3}]] {
    set y $track([string tolower $port])
    set pin [at $amplifier $target $a3_x $a3_y]
    wire metal4 1.0 $vertical($port) $top($port) $vertical($port) $y
    wire metal4 1.0 $vertical($port) $y $drop_x $y
    leg $drop_x [mid_y $pin] $y $drop_x
    wire metal3 1.0 $drop_x [mid_y $pin] [lindex $pin 2] [mid_y $pin]
}

# OUT from A3's output to the right edge and up to the network, REF beside it
set rect [at $amplifier OUT $a3_x $a3_y]
set out_y [mid_y $rect]
set ref_y [expr {$out_y + 3.0}]
wire metal3 1.0 [lindex $rect 0] $out_y $vertical(OUT) $out_y
turn $vertical(OUT) $out_y
wire metal4 1.0 $vertical(OUT) $out_y $vertical(OUT) $top(OUT)
pin OUT metal3 [expr {$vertical(OUT) - 0.5}] [expr {$out_y - 0.5}] $width [expr {$out_y + 0.5}]
turn $vertical(REF) $ref_y
wire metal4 1.0 $vertical(REF) $ref_y $vertical(REF) $top(REF)
pin REF metal3 [expr {$vertical(REF) - 0.5}] [expr {$ref_y - 0.5}] $width [expr {$ref_y + 0.5}]

# REF along the lower tier and down beside each trim cell to its REF port
set ref_x1 [expr {$trim1_x + $trim_w + 3.0}]
wire metal4 1.0 $ref_x1 $track(ref) $vertical(REF) $track(ref)
foreach {x drop_x} [list $trim1_x $ref_x1 $trim2_x $ref_drop] {
    set rect [at $trim REF $x $trim_y]
    turn $drop_x $track(ref)
    wire metal3 1.0 $drop_x $track(ref) $drop_x [mid_y $rect]
    wire metal3 1.0 $drop_x [mid_y $rect] [lindex $rect 0] [mid_y $rect]
}

# straps down to the rails between the routes; the clock room keeps the bottom strap free for its pins
proc free {x spans} {
    foreach {low high} $spans {
        if {$x > $low && $x < $high} {return 0}
    }
    return 1
}
set clock_left [expr {$ref_x1 + 3.0}]
set clock_right [expr {$turn_x - 3.0}]
set busy [list [expr {[lindex $trim_pins 0] - 4.0}] [expr {[lindex $trim_pins end] + 4.0}] \
    [expr {$clock_left - 4.0}] [expr {$trim2_x + $trim_w}]]
for {set x 20.0} {$x < $width - 20.0} {set x [expr {$x + 40.0}]} {
    if {[free $x $busy]} {
        via metal2 metal5 [expr {$x - 1.5}] 2.0 [expr {$x + 1.5}] [expr {$strap - 2.0}]
    }
    via metal2 metal5 [expr {$x - 1.5}] [expr {$height - $strap + 2.0}] [expr {$x + 1.5}] [expr {$height - 2.0}]
}
via metal4 metal5 5.3 [expr {$height - $strap + 2.0}] 8.7 [expr {$height - 2.0}]

pin VSS metal5 0 0 $width $strap
pin VDD metal5 0 [expr {$height - $strap}] $width $height

puts "ina: drawn, $width x $height um"
puts "ina: clock room x $clock_left to $clock_right, y $strap to $trim_vdd_low"
puts "ina: OUT at y $out_y, REF at y $ref_y, INP at y $track(inp), INN at y $track(inn)"
finish ina
lef write ina -hide
quit -noprompt
