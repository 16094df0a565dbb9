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
# The input stage, the difference network and A3 stand in one row on a common VSS rail, with the
# outputs on the right. Below the row, the trim cells sit under A1 and A2 and the bias under the
# difference network, all on the VSS strap. The channel between the rows carries the inputs, the trim
# outputs, the bias currents and REF; the channel above the row carries OUT1, OUT2, OUT and REF.
set strap 12.0
set margin 10.0
set gap 10.0
set channel 24.0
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

set trim_y $strap
set trim1_x $margin
set trim2_x [expr {$margin + $stage_w - $trim_w}]
set stage_x $margin
set stage_y [expr {$trim_y + $trim_h + $channel}]
set net_x [expr {$stage_x + $stage_w + $gap}]
set bias_x $net_x
set bias_y $strap
set a3_x [expr {$net_x + $net_w + $gap}]
set a3_right [expr {$a3_x + $a3_w}]
set width [expr {$a3_right + $right_margin}]
set stage_top [expr {$stage_y + $stage_h}]
set height [expr {$stage_top + $top_channel + $strap}]
if {$bias_x + $bias_w > $width || $trim_y + $trim_h > $stage_y - 4} {
    error "ina: the lower row does not fit under the upper one"
}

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
place opamp_out XA3 $a3_x $stage_y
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

# VSS: the strap along the bottom on metal2 and metal5, the row's rail, and metal2 down both sides
rect metal2 0 0 $width $strap
rect metal5 0 0 $width $strap
lassign [at $stage VSS $stage_x $stage_y] - rail_low - rail_high
rect metal2 0 $rail_low $width $rail_high
rect metal2 0 0 4.0 $rail_high
rect metal2 [expr {$width - 4.0}] 0 $width $rail_high

# VDD: a plate over the row's rails up to the strap along the top, on metal2 and metal5
set plate [expr {max([lindex [at $stage VDD $stage_x $stage_y] 1], [lindex [at $amplifier VDD $a3_x $stage_y] 1])}]
if {$net_h + 1.0 > $plate - $stage_y} {
    error "ina: the difference network reaches the VDD plate"
}
rect metal2 0 $plate $width $height
rect metal5 0 [expr {$height - $strap}] $width $height

# lower row's VDD: the trim rails joined and taken up the left side on metal4, the bias rail
# joined to them through the gap beside it
lassign [at $trim VDD $trim1_x $trim_y] - trim_vdd_low - trim_vdd_high
set gap_left [expr {$trim2_x + $trim_w}]
rect metal2 5.0 $trim_vdd_low [expr {$gap_left + 1.0}] $trim_vdd_high
lassign [at $bias VDD $bias_x $bias_y] - bias_vdd_low - bias_vdd_high
rect metal2 [expr {$gap_left + 0.5}] $bias_vdd_low [expr {$bias_x - 0.5}] $trim_vdd_high
rect metal2 [expr {$bias_x - 0.5}] $bias_vdd_low [expr {$bias_x + 0.5}] $bias_vdd_high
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

# lower channel tracks on metal4, from the trim cells' top up
set track_y [expr {$trim_y + $trim_h + 2.0}]
foreach name {shield_low inp inn shield_high outp outn ib_a1 ib_a2 ib_trim1 ib_trim2 ref} {
    set track($name) $track_y
    set track_y [expr {$track_y + 2.0}]
}
set track(ib_a3) $track(shield_low)
if {$track_y > $stage_y} {
    error "ina: the lower channel is too narrow"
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
set trim_top [expr {$trim_y + $trim_h}]
set x_vcm1 [mid_x [at $trim VCM $trim1_x $trim_y]]
set x_vcm2 [mid_x [at $trim VCM $trim2_x $trim_y]]
set x_inp [mid_x [at $stage INP $stage_x $stage_y]]
wire metal4 1.0 12.0 $track(inp) [expr {max($x_vcm1, $x_inp)}] $track(inp)
leg $x_inp [expr {$stage_y + 1.0}] $track(inp) $x_inp
leg $x_vcm1 [expr {$trim_top - 1.0}] $track(inp) $x_vcm1
wire metal4 1.0 12.0 $track(inn) [expr {max($x_vcm2, $inn_end)}] $track(inn)
leg $inn_end [expr {$stage_y + 1.0}] $track(inn) $inn_end
leg $x_vcm2 [expr {$trim_top - 1.0}] $track(inn) $x_vcm2

# trim outputs up to the first-stage nodes
foreach {side x} [list 1 $trim1_x 2 $trim2_x] {
    foreach {output node} {OUTP TRIMP OUTN TRIMN} {
        set from [mid_x [at $trim $output $x $trim_y]]
        set to [mid_x [at $stage $node$side $stage_x $stage_y]]
        set y $track([string tolower $output])
        leg $from [expr {$trim_top - 1.0}] $y $to
        leg $to [expr {$stage_y + 1.0}] $y $to
    }
}

# bias currents: out of the bias's left edge into the gap beside it, up to their tracks and along
# them to the sinks. A pin higher on the edge rises nearer the bias, so no wire crosses another.
set ref_drop [expr {$gap_left + 1.7}]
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

# IB_A3 out of the bias's right edge and up to A3's bottom
set rect [at $bias IB_A3 $bias_x $bias_y]
set y [mid_y $rect]
set x [expr {$bias_x + $bias_w + 4.0}]
wire metal3 0.6 [lindex $rect 0] $y $x $y
wire metal3 0.6 $x $y $x $track(ib_a3)
turn $x $track(ib_a3)
set sink [mid_x [at $amplifier IBIAS $a3_x $stage_y]]
wire metal4 1.0 $sink $track(ib_a3) $x $track(ib_a3)
leg $sink [expr {$stage_y + 1.0}] $track(ib_a3) $sink

# XTRIM2 held at code 32: TRIM0 to TRIM4 down onto its VSS rail, TRIM5 under the cell and up to VDD
for {set k 0} {$k <= 4} {incr k} {
    set rect [at $trim TRIM$k $trim2_x $trim_y]
    via metal2 metal3 [expr {[mid_x $rect] - 0.15}] [expr {[mid_y $rect] - 0.15}] [expr {[mid_x $rect] + 0.15}] [expr {[mid_y $rect] + 0.15}]
}
set rect [at $trim TRIM5 $trim2_x $trim_y]
set x [mid_x $rect]
set turn_x [expr {$trim2_x - 13.0}]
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

# the difference network's taps down to A3's inputs, and its OUT and REF up over A3
set net_right [expr {$net_x + $net_w}]
set out_x [expr {$a3_right + 2.5}]
set ref_x [expr {$a3_right + 5.5}]
foreach {port offset target} [list NEG 1.7 INN POS 3.7 INP REF 5.7 upper_high OUT 7.7 upper_low] {
    set x [expr {$net_right + $offset}]
    set rect [at $network $port $net_x $stage_y]
    wire metal3 1.0 [lindex $rect 0] [mid_y $rect] $x [mid_y $rect]
    turn $x [mid_y $rect]
    if {$target in {INN INP}} {
        set pin [at $amplifier $target $a3_x $stage_y]
        wire metal4 1.0 $x [mid_y $rect] $x [mid_y $pin]
        turn $x [mid_y $pin]
        wire metal3 1.0 $x [mid_y $pin] [lindex $pin 2] [mid_y $pin]
    } else {
        set level [set $target]
        wire metal4 1.0 $x [mid_y $rect] $x $level
        wire metal4 1.0 $x $level [expr {$port eq "OUT" ? $out_x : $ref_x}] $level
    }
}

# OUT down the right side to A3's output, REF down to the lower channel, and both pins at the edge
set rect [at $amplifier OUT $a3_x $stage_y]
wire metal4 1.0 $out_x $upper_low $out_x [mid_y $rect]
turn $out_x [mid_y $rect]
wire metal3 1.0 [lindex $rect 0] [mid_y $rect] $out_x [mid_y $rect]
wire metal4 1.0 $ref_x $upper_high $ref_x $track(ref)
set pin_y [expr {$stage_top - 10.0}]
turn $out_x $pin_y
pin OUT metal3 [expr {$out_x - 0.5}] [expr {$pin_y - 0.5}] $width [expr {$pin_y + 0.5}]
turn $ref_x [expr {$pin_y + 3.0}]
pin REF metal3 [expr {$ref_x - 0.5}] [expr {$pin_y + 2.5}] $width [expr {$pin_y + 3.5}]

# REF along the lower channel and down beside each trim cell to its REF port
set ref_x1 [expr {$trim1_x + $trim_w + 7.0}]
wire metal4 1.0 $ref_x1 $track(ref) $ref_x $track(ref)
foreach {x drop_x} [list $trim1_x $ref_x1 $trim2_x $ref_drop] {
    set rect [at $trim REF $x $trim_y]
    turn $drop_x $track(ref)
    wire metal3 1.0 $drop_x $track(ref) $drop_x [mid_y $rect]
    wire metal3 1.0 $drop_x [mid_y $rect] [lindex $rect 0] [mid_y $rect]
}

# straps down to the rails between the routes
proc free {x spans} {
    foreach {low high} $spans {
        if {$x > $low && $x < $high} {return 0}
    }
    return 1
}
set busy [list [expr {[lindex $trim_pins 0] - 4.0}] [expr {[lindex $trim_pins end] + 4.0}] [expr {$turn_x - 4.0}] [expr {$trim2_x + $trim_w}]]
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
finish ina
lef write ina -hide
quit -noprompt
