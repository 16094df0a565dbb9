# bias layout

source [file join [file dirname [info script]] draw.tcl]
load bias -force

# floorplan in um
set width 222.0
set height 39.0
set vss_top 5.0
set vdd_bottom 34.0

# nfet row: 26 fingers of W 10, L 8, gate contacts on top
set row_x [expr {$width / 2.0}]
set row_y 12.655
set row_pitch 8.29
set row_fingers 26
set diff_low [expr {$row_y - 5.155}]
set diff_high [expr {$row_y + 4.845}]
set bar_y [expr {$row_y + 5.12}]

# metal2 tracks inside the row
set vr_y 8.6
set pg_y 9.8
array set ib_y {IB_A1 11.0 IB_A2 12.2 IB_TRIM 13.4 IB_TRIM2 14.6 IB_A3 11.0}

# channel tracks between the row and the upper devices, and the upper gate contacts
set channel(PG) 19.3
set channel(X) 20.5
set channel(Y) 21.7
set bar_low 23.045

proc stripe {i} {
    return [expr {$::row_x + ($i - $::row_fingers / 2.0) * $::row_pitch}]
}

proc finger {f} {
    return [expr {([stripe $f] + [stripe [expr {$f + 1}]]) / 2.0}]
}

# a metal2 track from x1 to x2 at height y
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# via1 from a metal1 line onto a metal2 track at x y
proc drop {x y} {
    via metal1 metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a metal1 line straight down from y1 to y2 ending on a via1
proc fall {x y1 y2} {
    rect metal1 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.175}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
    drop $x $y2
}

# a metal3 riser between two metal2 points at the same x
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.2}]
    via metal2 metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    via metal2 metal3 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# rails
pin VSS metal2 0 0 $width $vss_top
pin VDD metal2 0 $vdd_bottom $width $height

# The core and the sinks share one row at one pitch, all gated by NG. M1 sits at the centre between
# the two M2 pairs, so M1 and M2A to M2D share one centroid and a linear gradient cancels in the 1:4
# ratio. The sinks lie in the same row beside the core, IB_A3 on the side that faces A3. Dummies close
# both ends, and one dummy finger fills each break between the VSS and VR sources.
set layout_order {
    D MO1 MO1 MO2 MO2 MO4 MO4 MO5 MO5 T M2A M2A M2B M2B T M1 M1 T M2C M2C M2D M2D T MO3 MO3 D
}
set stripe_net {
    VSS VSS IB_A1 VSS IB_A2 VSS IB_TRIM VSS IB_TRIM2 VSS VR PG VR PG VR VSS NG VSS VR PG VR PG VR VSS IB_A3 VSS VSS
}
device_at core sky130_fd_pr__nfet_01v8 $row_x $row_y w 10 l 8 nf $row_fingers guard 0 topc 1 botc 0 viagt 100
tap_strip psd [expr {[stripe 0] - 0.3}] 5.5 [expr {[stripe $row_fingers] + 0.3}] 6.4

# source and drain stripes: VSS down to the rail, the rest onto their tracks
for {set i 0} {$i <= $row_fingers} {incr i} {
    set x [stripe $i]
    set net [lindex $stripe_net $i]
    switch $net {
        VSS {
            rect metal1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] $diff_low
            via metal1 metal2 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] 4.0
        }
        VR {drop $x $vr_y}
        PG {drop $x $pg_y}
        NG {rect metal1 [expr {$x - 1.0}] [expr {$diff_high - 0.3}] [expr {$x + 1.0}] [expr {$row_y + 5.235}]}
        default {drop $x $ib_y($net)}
    }
}

# gates: active fingers onto the NG track, dummy gates tied to the VSS stripe beside them
track $bar_y 1.8 [expr {$width - 1.8}]
for {set f 0} {$f < $row_fingers} {incr f} {
    set kind [lindex $layout_order $f]
    if {$kind ni {D T}} {
        drop [finger $f] $bar_y
        continue
    }
    set left [lindex $stripe_net $f]
    set x [stripe [expr {$left eq "VSS" ? $f : $f + 1}]]
    set sign [expr {$left eq "VSS" ? 1 : -1}]
    set near [expr {$x - $sign * 0.115}]
    set far [expr {$x + $sign * 1.0}]
    rect metal1 [expr {min($near, $far)}] [expr {$diff_high - 0.5}] [expr {max($near, $far)}] [expr {$diff_high - 0.2}]
    set inner [expr {$x + $sign * 0.5}]
    rect metal1 [expr {min($inner, $far)}] [expr {$diff_high - 0.5}] [expr {max($inner, $far)}] [expr {$row_y + 5.235}]
}

# row tracks and the sink ports, IB_A3 on the right edge and the rest on the left
track $vr_y [stripe 10] [stripe 22]
track $pg_y [stripe 11] [stripe 21]
foreach {net i} {IB_A1 2 IB_A2 4 IB_TRIM 6 IB_TRIM2 8} {
    track $ib_y($net) 0.3 [stripe $i]
    via metal2 metal3 0.4 [expr {$ib_y($net) - 0.15}] 0.7 [expr {$ib_y($net) + 0.15}]
    pin $net metal3 0 [expr {$ib_y($net) - 0.4}] 1.0 [expr {$ib_y($net) + 0.4}]
}
track $ib_y(IB_A3) [stripe 24] [expr {$width - 0.3}]
via metal2 metal3 [expr {$width - 0.7}] [expr {$ib_y(IB_A3) - 0.15}] [expr {$width - 0.4}] [expr {$ib_y(IB_A3) + 0.15}]
pin IB_A3 metal3 [expr {$width - 1.0}] [expr {$ib_y(IB_A3) - 0.4}] $width [expr {$ib_y(IB_A3) + 0.4}]

# channel tracks
track $channel(PG) 4.0 106.5
track $channel(X) 68.5 139.0
track $channel(Y) 54.5 121.5
riser 105.0 $pg_y $channel(PG)

# pfet mirror row: 10 fingers of W 4, L 4, gate contacts below
# M3 and M4 interleave as M3 M4 M4 M3 about one centre, so the mirror ratio holds under a linear
# gradient, with a dummy at each end of the row.
set mirror_x 25.0
set mirror_y [expr {$bar_low + 2.255}]
set mirror_pitch 4.29
proc mirror_stripe {i} {
    return [expr {$::mirror_x + ($i - 5) * $::mirror_pitch}]
}
rect nwell 1.5 22.5 71.0 30.0
device_at mirror sky130_fd_pr__pfet_01v8 $mirror_x $mirror_y w 4 l 4 nf 10 guard 0 topc 0 botc 1 viagb 100
tap_strip nsd 2.5 28.5 70.0 29.4
set mirror_top [expr {$mirror_y + 2.18}]
set mirror_low [expr {$mirror_y - 1.82}]
foreach i {0 1 3 5 7 9 10} {
    set x [mirror_stripe $i]
    rect metal1 [expr {$x - 0.115}] $mirror_top [expr {$x + 0.115}] 38.8
    via metal1 metal2 [expr {$x - 0.15}] 34.5 [expr {$x + 0.15}] 38.5
}

# join the active gates, tie M3's drains to them and the dummies' gates to VDD
rect metal1 [expr {[mirror_stripe 1] + 0.165}] $bar_low [expr {[mirror_stripe 9] - 0.165}] [expr {$bar_low + 0.23}]
foreach i {2 8} {
    set x [mirror_stripe $i]
    rect metal1 [expr {$x - 0.6}] $bar_low [expr {$x + 0.6}] [expr {$mirror_low + 0.3}]
}
foreach {i sign} {0 1 10 -1} {
    set x [mirror_stripe $i]
    set near [expr {$x - $sign * 0.115}]
    set far [expr {$x + $sign * 0.8}]
    rect metal1 [expr {min($near, $far)}] $bar_low [expr {max($near, $far)}] [expr {$mirror_low + 0.3}]
}
fall 27.0 [expr {$bar_low + 0.1}] $channel(PG)

# M4's drains to NG, by a track in the row and a line down the left edge of the well
set ng_up [expr {$mirror_y + 0.18}]
track $ng_up 1.8 [expr {[mirror_stripe 6] + 0.3}]
drop [mirror_stripe 4] $ng_up
drop [mirror_stripe 6] $ng_up
drop 2.3 $ng_up
fall 2.3 $ng_up $bar_y

# a drain taken out sideways from a single-finger device and down to a track
proc side {x y1 sign y2} {
    set outer [expr {$x + $sign * 0.75}]
    rect metal1 [expr {min($x, $outer) - 0.115}] $y1 [expr {max($x, $outer) + 0.115}] [expr {$y1 + 0.4}]
    set line [expr {$x + $sign * 0.55}]
    fall $line [expr {$y1 + 0.4}] $y2
}

# a source taken up to the rail or a tap strip
proc rise {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# MPY and MPU in the same well
foreach {name x w l gate drain} {MPY 52.0 1 4 PG Y MPU 63.0 0.42 10 Y X} {
    set y [expr {$bar_low + $w / 2.0 + 0.255}]
    device_at $name sky130_fd_pr__pfet_01v8 $x $y w $w l $l nf 1 guard 0 topc 0 botc 1 viagb 100
    set half [expr {($l + 0.29) / 2.0}]
    set low [expr {$y - $w / 2.0 + 0.18}]
    rise [expr {$x - $half}] [expr {$low + 0.1}] 38.8
    via metal1 metal2 [expr {$x - $half - 0.15}] 34.5 [expr {$x - $half + 0.15}] 38.5
    side [expr {$x + $half}] $low 1 $channel($drain)
    fall $x [expr {$bar_low + 0.1}] $channel($gate)
}

# start-up nfets under their own substrate strip, each source up to it
set strip_low 32.2
tap_strip psd 78.0 $strip_low 106.5 [expr {$strip_low + 0.9}]
via metal1 metal3 78.45 [expr {$strip_low + 0.3}] 79.15 [expr {$strip_low + 0.6}]
rect metal3 78.3 1.0 79.3 [expr {$strip_low + 0.65}]
via metal2 metal3 78.65 1.5 78.95 4.0
foreach {name x w l gate drain source} {
    MND 86.0 8 8 NG X VSS
    MS 93.0 1 1 X PG VSS
    MNY 96.5 1 1 X Y VSS
    MSU 104.5 4 1 PG PG NG
} {
    set y [expr {$bar_low + $w / 2.0 + 0.235}]
    device_at $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 1 guard 0 topc 0 botc 1 viagb 100
    set half [expr {($l + 0.29) / 2.0}]
    set low [expr {$y - $w / 2.0 + 0.155}]
    if {$source eq "VSS"} {
        rise [expr {$x - $half}] [expr {$low + 0.1}] [expr {$strip_low + 0.5}]
        side [expr {$x + $half}] $low 1 $channel($drain)
    } else {
        side [expr {$x - $half}] $low -1 $channel($drain)
        side [expr {$x + $half}] $low 1 $bar_y
    }
    if {$gate eq "NG"} {
        fall [expr {$x + 1.0}] [expr {$bar_low + 0.1}] $bar_y
    } else {
        fall $x [expr {$bar_low + 0.1}] $channel($gate)
    }
}

# R1 across the upper band, VR from the row at its left end and VSS down from its right end
device_at r1 sky130_fd_pr__res_high_po_1p41 186.0 24.5 l 56.05 guard 0
select cell r1
rotate 90
lassign [box values] left bottom right top
move e [expr {186.0 - ($left + $right) / 2.0}]um
move n [expr {24.5 - ($bottom + $top) / 2.0}]um
select clear
via metal1 metal3 156.7 24.25 157.3 24.75
riser 157.0 $vr_y 24.5
via metal1 metal3 214.7 24.25 215.3 24.75
rect metal3 214.5 1.0 215.5 25.0
via metal2 metal3 214.85 1.5 215.15 4.0

# CY holds Y at VSS and CX holds X at VDD during the supply ramp
device_at cy sky130_fd_pr__cap_mim_m3_1 120.0 28.5 w 10 l 10
device_at cx sky130_fd_pr__cap_mim_m3_1 137.0 29.0 w 10 l 10
rect metal3 114.5 1.0 117.5 23.5
via metal2 metal3 114.9 1.5 117.1 4.0
rect metal3 132.0 33.5 142.0 38.8
via metal2 metal3 132.4 34.5 141.6 38.4
foreach {x y plate net} {120.5 21.7 23.7 Y 137.5 20.5 24.2 X} {
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$plate + 0.3}]
    via metal2 metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# name the core node on its riser, so that the start-up bench can probe it under a layout fault
name_net VR metal3 157.0 16.0

finish bias
quit -noprompt
