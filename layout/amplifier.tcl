# Two-stage amplifier layout procedures

# Rows hold metal1 source and drain stripes under horizontal metal2 tracks, gate bars leave through
# the guard ring on metal1 into the channels between rows, and metal3 runs vertically between them.

# place a resistor array turned a quarter clockwise, fixed box lower-left at x y, and return its centre
proc resistor_across {name kind x y args} {
    device $name $kind $x $y {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    select cell $name
    rotate 90
    select clear
    return [list [expr {$x + $top}] [expr {$y + $right}]]
}

# source or drain stripe i of a transistor
proc stripe {name i} {
    lassign $::geometry($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc stripes {name parity} {
    set nf [lindex $::geometry($name) 4]
    set list {}
    for {set i $parity} {$i <= $nf} {incr i 2} {lappend list $i}
    return $list
}

# join the guard rings of two neighbours that stand 0.5 um apart
proc bridge {x y} {
    rect locali [expr {$x - 0.35}] [expr {$y - 0.5}] [expr {$x + 0.35}] [expr {$y + 0.5}]
}

# a metal1 gate line in a channel
proc line {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# a metal2 track
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# a metal3 vertical
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

proc via2 {x y} {
    via metal2 metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc stack {from to x y} {
    via $from $to [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
