# gain_network: R2a, Rg, R2b and Cf
source [file join [file dirname [info script]] draw.tcl]
load gain_network -force

# size the unit row and the Cf columns, in um about the PCell centres
set units 18
set pitch 3.33
set pad_half 1.405
set pad_low 71.475
set pad_high 73.52
set guard_mid 74.145
set cap_half_width 15.93
set cap_half_height 62.6
# start the top-plate taps 0.4 um clear of the plate metal4, which ends 62.205 um from the centre
set tab_reach 62.65
set cap_offset 16.73

# frame the cell from 0 0, with the VSS rail along the bottom
set rail_top 5.0
set xr [expr {$cap_offset + $cap_half_width}]
set yc [expr {$rail_top + 1.2 + $guard_mid}]
set width [expr {2 * $xr}]

# find the centre x of one unit
proc unit_x {unit} {
    return [expr {$::xr + ($unit - ($::units - 1) / 2.0) * $::pitch}]
}

# return the top or bottom terminal pad of a unit as x1 y1 x2 y2
proc pad {unit end} {
    set x [unit_x $unit]
    if {$end eq "top"} {
        return [list [expr {$x - $::pad_half}] [expr {$::yc + $::pad_low}] [expr {$x + $::pad_half}] [expr {$::yc + $::pad_high}]]
    }
    return [list [expr {$x - $::pad_half}] [expr {$::yc - $::pad_high}] [expr {$x + $::pad_half}] [expr {$::yc - $::pad_low}]]
}

# join the same end of two neighbouring units on metal1
proc link {unit end} {
    lassign [pad $unit $end] x1 y1
    lassign [pad [expr {$unit + 1}] $end] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}

# drop a metal1 to metal3 stack inside the pad of one unit, or of a linked pair
proc pad_via {unit end {pair 0}} {
    lassign [pad $unit $end] x1 y1 x2 y2
    if {$pair} {
        lassign [pad [expr {$unit + 1}] $end] - - x2
    }
    via metal1 metal3 [expr {$x1 + 0.3}] [expr {$y1 + 0.25}] [expr {$x2 - 0.3}] [expr {$y2 - 0.25}]
    return [list [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]]
}

# mirror an x coordinate about the vertical centre line
proc mirror {x} {
    return [expr {$::width - $x}]
}

# place a kit PCell with its centre at x y, flipped left to right when asked
proc place {name kind x y flip args} {
    lassign [device $name $kind 0 0 {*}$args] cx cy
    select cell $name
    if {$flip} {
        sideways
    }
    set dx [expr {$x - $cx}]
    set dy [expr {$y - $cy}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

# The 18 units sit in one row at one pitch and orientation, Rg in the middle and R2b the mirror image
# of R2a, so a linear gradient along the row cancels in (R2a + R2b)/Rg. Two dummies close each end.
place res sky130_fd_pr__res_high_po_2p85 $xr $yc 0 l 143 nx $units guard 1

# Cf sits over the unit row, CFA over R2a and CFB over R2b, each a column of four plates with its
# bottom-plate contacts on the outer edge next to the OUT port; CFA is the mirror image of CFB.
set xa [expr {$xr - $cap_offset}]
place cfa sky130_fd_pr__cap_mim_m3_1 $xa $yc 1 w 30 l 30 nx 1 ny 4
place cfb sky130_fd_pr__cap_mim_m3_1 [mirror $xa] $yc 0 w 30 l 30 nx 1 ny 4

# tie the guard ring to the rail along its bottom side
set guard_left [expr {[unit_x 0] - 1.2}]
set guard_right [mirror $guard_left]
via locali metal2 $guard_left [expr {$yc - $guard_mid - 0.15}] $guard_right [expr {$yc - $guard_mid + 0.15}]
rect metal2 $guard_left $rail_top $guard_right [expr {$yc - $guard_mid}]
pin VSS metal2 0 0 $width $rail_top

# short the end dummies to VSS, bottom pads on the tie strip and top pads on the guard ring
foreach unit [list 0 [expr {$units - 2}]] {
    foreach end {top bottom} {
        link $unit $end
    }
    set x1 [expr {[unit_x $unit] - $pad_half}]
    set x2 [expr {[unit_x [expr {$unit + 1}]] + $pad_half}]
    rect metal1 $x1 [expr {$yc - $guard_mid}] $x2 [expr {$yc - $pad_high}]
    via locali metal1 [expr {$x1 + 0.3}] [expr {$yc + $guard_mid - 0.15}] [expr {$x2 - 0.3}] [expr {$yc + $guard_mid + 0.15}]
    rect metal1 $x1 [expr {$yc + $pad_high}] $x2 [expr {$yc + $guard_mid}]
}

# chain R2a and R2b, six units each, from OUT at the outer top pad to FB at the inner top pad
foreach {first step} [list 2 1 [expr {$units - 3}] -1] {
    for {set k 0} {$k < 5} {incr k} {
        set unit [expr {$first + $k * $step}]
        set end [expr {$k % 2 ? "top" : "bottom"}]
        link [expr {min($unit, $unit + $step)}] $end
    }
}

# join Rg to the R2 ends. Its two units run end for end, so FB1 and FB2 each reach one top and one
# bottom pad.
set middle [expr {$units / 2 - 1}]
link [expr {$middle - 1}] top
link [expr {$middle + 1}] top

# drop OUT1 and OUT2 from the outer top pads onto the bottom plates
foreach unit [list 2 [expr {$units - 3}]] {
    lassign [pad_via $unit top] x1 y1 x2 y2
    rect metal3 $x1 [expr {$yc + $cap_half_height - 0.1}] $x2 $y2
}

# run FB1 and FB2 from the R2-Rg pads to the cell edges on metal3, and tap the top plates there
set port_low [expr {$yc + $guard_mid + 1.0}]
set port_high [expr {$port_low + 2.0}]
lassign [pad_via [expr {$middle - 1}] top 1] x1 y1 x2 y2
pad_via [expr {$middle + 1}] top 1
rect metal3 $x1 $y1 $x2 $port_low
rect metal3 0 $port_low $x2 $port_high
rect metal3 [mirror $x2] $y1 [mirror $x1] $port_low
rect metal3 [mirror $x2] $port_low $width $port_high
set plate_left [expr {$xa - 0.2}]
set plate_right [expr {$xa + 1.2}]
foreach {x1 x2} [list $plate_left $plate_right [mirror $plate_right] [mirror $plate_left]] {
    rect metal4 $x1 [expr {$yc + $tab_reach}] $x2 $port_high
    via metal3 metal4 [expr {$x1 + 0.1}] [expr {$port_low + 0.1}] [expr {$x2 - 0.1}] [expr {$port_high - 0.1}]
}

# take FB1 and FB2 from the top plates down to the bottom Rg pads. The two lines cross here, so FB1 runs
# 2.5 um higher than FB2, the only place where the halves differ.
foreach {x1 x2 unit y} [list $plate_left $plate_right [expr {$middle + 1}] [expr {$yc - 66.0}] \
                             [mirror $plate_right] [mirror $plate_left] $middle [expr {$yc - 68.5}]] {
    rect metal4 $x1 $y $x2 [expr {$yc - $tab_reach}]
    via metal3 metal4 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.9}]
    set ux [unit_x $unit]
    via metal1 metal3 [expr {$ux - 0.9}] [expr {$y + 0.1}] [expr {$ux + 0.9}] [expr {$y + 0.9}]
    rect metal3 [expr {min($x1, $ux - 1.0)}] $y [expr {max($x2, $ux + 1.0)}] [expr {$y + 1.0}]
    rect metal1 [expr {$ux - 1.0}] [expr {$yc - $pad_high}] [expr {$ux + 1.0}] [expr {$y + 1.0}]
}

# label the ports at the cell edges, FB2 and OUT2 mirroring FB1 and OUT1
set out_low [expr {$yc - 20.0}]
set out_high [expr {$yc + 20.0}]
pin OUT1 metal3 0 $out_low 1.5 $out_high
pin OUT2 metal3 [mirror 1.5] $out_low $width $out_high
pin FB1 metal3 0 $port_low 2.0 $port_high
pin FB2 metal3 [mirror 2.0] $port_low $width $port_high

finish gain_network
quit -noprompt
