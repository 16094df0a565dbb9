# diff_network layout

source [file join [file dirname [info script]] draw.tcl]
load diff_network -force

# size the unit row, in um about the PCell centre
set units 42
set pitch 3.33
set pad_half 1.405
set pad_low 71.475
set pad_high 73.52
set guard_mid 74.145
set guard_half 70.255

# frame the cell from 0 0, with the VSS rail along the bottom and the tracks above the row
set rail_top 5.0
set margin 1.5
set xr [expr {$margin + $guard_half}]
set yc [expr {$rail_top + 1.2 + $guard_mid}]
set width [expr {2 * $xr}]
set top_pads [expr {$yc + $pad_high}]

# find the centre x of one unit
proc unit_x {unit} {
    return [expr {$::xr + ($unit - ($::units - 1) / 2.0) * $::pitch}]
}

# return the x span of the pads of two units, outer edges
proc span {first second} {
    return [list [expr {[unit_x $first] - $::pad_half}] [expr {[unit_x $second] + $::pad_half}]]
}

# return the y span of the pads at one end
proc pad_y {end} {
    if {$end eq "top"} {
        return [list [expr {$::yc + $::pad_low}] [expr {$::yc + $::pad_high}]]
    }
    return [list [expr {$::yc - $::pad_high}] [expr {$::yc - $::pad_low}]]
}

# join the same end of two neighbouring units on metal1
proc link {first second end} {
    lassign [span $first $second] x1 x2
    lassign [pad_y $end] y1 y2
    rect metal1 $x1 $y1 $x2 $y2
}

# join the same end of two units on metal2 over the pads between them
proc jumper {first second end} {
    lassign [pad_y $end] y1 y2
    foreach unit [list $first $second] {
        set x [unit_x $unit]
        via metal1 metal2 [expr {$x - 1.0}] [expr {$y1 + 0.35}] [expr {$x + 1.0}] [expr {$y2 - 0.35}]
    }
    lassign [span $first $second] x1 x2
    rect metal2 [expr {$x1 + 0.3}] [expr {$y1 + 0.25}] [expr {$x2 - 0.3}] [expr {$y2 - 0.25}]
}

# a metal3 track above the row
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# run a metal1 stub from the top pad of a unit up to a track and drop onto it
proc stub {unit y} {
    set x [unit_x $unit]
    rect metal1 [expr {$x - 0.5}] [expr {$::top_pads - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via metal1 metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The 40 units sit in one row at one pitch and orientation, in groups of four ordered ABBA (A the R3a
# and R4a side, B the R3b and R4b side), with R3 on the eight middle units and R4 split about them, so
# R3a, R3b, R4a and R4b share the row's centroid and R4a/R3a tracks R4b/R3b under a gradient in
# either direction, which sets the CMRR at DC. One dummy closes each end.
device res sky130_fd_pr__res_high_po_2p85 $margin [expr {$rail_top + 1.2}] l 143 nx $units guard 1

# tie the guard ring to the rail along its bottom side
set guard_left [expr {[unit_x 0] - 1.2}]
set guard_right [expr {[unit_x [expr {$units - 1}]] + 1.2}]
set guard_bottom [expr {$yc - $guard_mid}]
via locali metal2 $guard_left [expr {$guard_bottom - 0.15}] $guard_right [expr {$guard_bottom + 0.15}]
rect metal2 $guard_left $rail_top $guard_right $guard_bottom
pin VSS metal2 0 0 $width $rail_top

# short the end dummies to the ring, bottom pads on the tie strip and top pads on the ring's top side
foreach unit [list 0 [expr {$units - 1}]] {
    lassign [span $unit $unit] x1 x2
    rect metal1 $x1 $guard_bottom $x2 [expr {$yc - $pad_high}]
    via locali metal1 [expr {$x1 + 0.3}] [expr {$yc + $guard_mid - 0.15}] [expr {$x2 - 0.3}] [expr {$yc + $guard_mid + 0.15}]
    rect metal1 $x1 [expr {$yc + $pad_high}] $x2 [expr {$yc + $guard_mid}]
}

# chain each side unit by unit, A on units 4k+1 and 4k+4, B on 4k+2 and 4k+3. The top links after
# the eighth and the twelfth unit of a side are left open, where R3 begins and ends.
for {set group 0} {$group < 10} {incr group} {
    set a [expr {4 * $group + 1}]
    jumper $a [expr {$a + 3}] bottom
    link [expr {$a + 1}] [expr {$a + 2}] bottom
    if {$group < 9 && $group != 3 && $group != 5} {
        link [expr {$a + 3}] [expr {$a + 4}] top
        jumper [expr {$a + 2}] [expr {$a + 5}] top
    }
}

# run NEG and POS from the R3 ends and the outer left R4 ends to the right edge, and IN2 and IN1 from
# the left edge to the R3 starts
set neg_y [expr {$yc + $guard_mid + 1.8}]
set pos_y [expr {$neg_y + 2.0}]
set in2_y [expr {$pos_y + 2.0}]
set in1_y [expr {$in2_y + 2.0}]
set cross_a [expr {$in1_y + 2.0}]
set cross_b [expr {$cross_a + 2.0}]
set height [expr {$cross_b + 0.5}]

track $neg_y [unit_x 1] $width
stub 1 $neg_y
stub 24 $neg_y
track $pos_y [unit_x 2] $width
stub 2 $pos_y
stub 23 $pos_y
track $in2_y 0 [unit_x 17]
stub 17 $in2_y
track $in1_y 0 [unit_x 18]
stub 18 $in1_y

# take OUT and REF from the outer ends on the heights of IN2 and IN1
track $in2_y [unit_x 40] $width
stub 40 $in2_y
track $in1_y [unit_x 39] $width
stub 39 $in1_y

# cross R3 from the inner end of each left R4 half to the right half
track $cross_a [unit_x 16] [unit_x 25]
stub 16 $cross_a
stub 25 $cross_a
track $cross_b [unit_x 15] [unit_x 26]
stub 15 $cross_b
stub 26 $cross_b

# label the ports at the cell edges, IN1 and IN2 on the left and the A3 side on the right
foreach {name y} [list IN2 $in2_y IN1 $in1_y] {
    pin $name metal3 0 [expr {$y - 0.5}] 2.0 [expr {$y + 0.5}]
}
foreach {name y} [list NEG $neg_y POS $pos_y OUT $in2_y REF $in1_y] {
    pin $name metal3 [expr {$width - 2.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
}

puts [format "diff_network: drawn, %.2f um x %.2f um" $width $height]
finish diff_network
quit -noprompt
