# opamp_out layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amplifier.tcl]
load opamp_out -force

# place a transistor with its guard ring and return its right edge
proc fet {name kind x y w l nf args} {
    set centre [device $name sky130_fd_pr__$kind $x $y w $w l $l nf $nf guard 1 {*}$args]
    set ::geometry($name) [list {*}$centre $w $l $nf [string index $kind 0]]
    return [expr {2 * [lindex $centre 0] - $x}]
}

# connect the listed stripes to a metal2 track at height y
proc drop {name list y} {
    foreach i $list {
        set x [stripe $name $i]
        via metal1 metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
}

# return the inner and outer edge of the gate bar on one side of a transistor
proc bar_y {name side} {
    lassign $::geometry($name) x y w l nf type
    if {$type eq "p"} {lassign {0.22 0.42} near far} else {lassign {0.18 0.37} near far}
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [list [expr {$y + $sign * ($w / 2.0 + $near)}] [expr {$y + $sign * ($w / 2.0 + $far)}]]
}

# join the gate contacts of fingers first to last on one side and run a stub from each end finger to a line
proc gates {name side line {first 0} {last -1}} {
    set nf [lindex $::geometry($name) 4]
    if {$last < 0} {set last [expr {$nf - 1}]}
    lassign [bar_y $name $side] inner outer
    rect metal1 [expr {[stripe $name $first] + 0.165}] [expr {min($inner, $outer)}] \
        [expr {[stripe $name [expr {$last + 1}]] - 0.165}] [expr {max($inner, $outer)}]
    foreach j [lsort -unique -integer [list $first $last]] {
        set gate [expr {([stripe $name $j] + [stripe $name [expr {$j + 1}]]) / 2.0}]
        wire metal1 0.5 $gate $outer $gate $line
    }
}

# return the y of the ring on one side of a transistor
proc ring_y {name side} {
    lassign $::geometry($name) x y w l nf type
    set half [expr {$type eq "p" ? $w / 2.0 + 0.83 : $w / 2.0 + 0.785}]
    return [expr {$side eq "top" ? $y + $half : $y - $half}]
}

# tie the gate of one finger to the ring above it, for a dummy
proc tie_gate {name finger} {
    set x1 [expr {[stripe $name $finger] + 0.165}]
    set x2 [expr {[stripe $name [expr {$finger + 1}]] - 0.165}]
    set inner [lindex [bar_y $name top] 0]
    set ring [ring_y $name top]
    rect metal1 $x1 $inner $x2 [expr {$ring + 0.25}]
    via locali metal1 [expr {$x1 + 0.2}] [expr {$ring - 0.085}] [expr {$x2 - 0.2}] [expr {$ring + 0.085}]
}

# floorplan in um
set vss_top 5.0
set gate_n 7.5
set nfet_bottom 10.0
set far_c1 66.0
set near_c1 68.0
set pfet_bottom 70.0
set near_c2 173.5
set vdd_bottom 178.0

# input pair
# M1 (A) and M2 (B) share one diffusion row as two-finger units in the order ABBABAAB, so both have
# one centroid, with a dummy finger at each end on the same poly pitch, so the outer fingers see the
# same neighbours as the inner ones. Each unit keeps its drain in the middle, so every stripe between
# the units is TAIL. The fingers are 20 um tall to keep the middle of the row within 15 um of the ring.
set pair_w 20
set pair_right [fet MP pfet_01v8_lvt 0.5 $pfet_bottom $pair_w 4 18]
set pair_top [ring_y MP top]
set inn_y [expr {$pair_top + 1.9}]
set tail_y 85.0
set diode_p 80.0
set first_p 76.0
drop MP {0 1 3 5 7 9 11 13 15 17 18} $tail_y
drop MP {2 8 12 14} $first_p
drop MP {4 6 10 16} $diode_p
foreach {first last} {1 2 7 8 11 14} {gates MP bottom $far_c1 $first $last}
foreach {first last} {3 6 9 10 15 16} {gates MP top $inn_y $first $last}
tie_gate MP 0
tie_gate MP 17
line $far_c1 0.5 [expr {([stripe MP 14] + [stripe MP 15]) / 2.0 + 0.25}]
line $inn_y 0.5 [expr {([stripe MP 16] + [stripe MP 17]) / 2.0 + 0.25}]

# the pair is shorter than the row beside it, so it stands apart with its ring joined on locali and its
# well merged
bridge [expr {$pair_right + 0.25}] 80.0
rect nwell [expr {$pair_right - 0.3}] [expr {$pfet_bottom - 0.2}] [expr {$pair_right + 0.8}] [expr {$pair_top + 0.2}]

# bias, tail and second-stage pfets
# The cascodes (gate IBIAS) and the PB-gated sources share one row of 100 um fingers, so the nets
# between them (XB, T1, T7, XCB) are straight metal2 tracks under the Miller capacitor.
set x [expr {$pair_right + 0.5}]
set x [fet MCBC pfet_01v8_lvt $x $pfet_bottom 100 4 1]
set x [fet MBC pfet_01v8_lvt $x $pfet_bottom 100 4 2]
# MTC and M7C are split into PCells of four and six fingers, so that no p diffusion lies more
# than 15 um from an n-tap of the rings (latch-up rule LU.3).
set MTC {MTC0 MTC1}
set M7C {M7C0 M7C1 M7C2 M7C3}
set M7 {M70 M71}
foreach name $MTC {set x [fet $name pfet_01v8_lvt $x $pfet_bottom 100 4 4]}
foreach name $M7C {set x [fet $name pfet_01v8_lvt $x $pfet_bottom 100 4 6]}
set x [fet MB pfet_01v8_lvt $x $pfet_bottom 100 2 1]
set x [fet MT pfet_01v8_lvt $x $pfet_bottom 100 2 4]
foreach name $M7 {set x [fet $name pfet_01v8_lvt $x $pfet_bottom 100 2 6]}
set block_top [ring_y MB top]

# MCB is half as tall, so it stands apart with its ring joined on locali and its well merged
set m7_right $x
set x [expr {$x + 0.5}]
set block_right [fet MCB pfet_01v8_lvt $x [expr {$block_top - 51.66}] 50 2 1]
bridge [expr {$m7_right + 0.25}] 160.0
rect nwell [expr {$m7_right - 0.3}] [expr {$block_top - 51.9}] [expr {$x + 0.3}] [expr {$block_top + 0.2}]

# supply rails over the whole width
set width [expr {ceil($block_right + 0.6)}]
pin VSS metal2 0 0 $width $vss_top
pin VDD metal2 0 $vdd_bottom $width [expr {$vdd_bottom + 5.0}]

set vdd_y 166.0
set xb_y 163.5
set t1_y 161.0
set t7_y 156.0
set out_y 153.5
set xcb_y 151.0
set vcn_y 148.5
set pb_y 146.0

track $vdd_y [expr {[stripe MB 0] - 0.5}] [expr {[stripe MCB 0] + 0.5}]
track $xb_y [expr {[stripe MBC 0] - 0.5}] [expr {[stripe MB 1] + 0.5}]
track $t1_y [expr {[stripe MTC0 0] - 0.5}] [expr {[stripe MT 3] + 0.5}]
track $tail_y [expr {[stripe MP 0] - 0.5}] [expr {[stripe MTC1 3] + 0.5}]
track $first_p [expr {[stripe MP 2] - 0.5}] [expr {[stripe MP 14] + 0.5}]
track $diode_p 14.5 [expr {[stripe MP 16] + 0.5}]
track $t7_y [expr {[stripe M7C0 0] - 0.5}] [expr {[stripe M71 5] + 0.5}]
track $out_y [expr {[stripe M7C0 1] - 0.5}] [expr {[stripe M7C3 5] + 0.5}]
track $xcb_y [expr {[stripe MCBC 0] - 0.5}] [expr {[stripe MCB 1] + 0.5}]

drop MCBC 0 $xcb_y
drop MCBC 1 $vcn_y
drop MBC {0 2} $xb_y
drop MBC 1 $pb_y
foreach name $MTC {
    drop $name [stripes $name 0] $t1_y
    drop $name [stripes $name 1] $tail_y
}
foreach name $M7C {
    drop $name [stripes $name 0] $t7_y
    drop $name [stripes $name 1] $out_y
}
foreach name [list MB MT {*}$M7 MCB] {drop $name [stripes $name 0] $vdd_y}
drop MB 1 $xb_y
drop MT [stripes MT 1] $t1_y
foreach name $M7 {drop $name [stripes $name 1] $t7_y}
drop MCB 1 $xcb_y

# cascode gates up to IBIAS, source gates down to PB
foreach name [list MCBC MBC {*}$MTC {*}$M7C] {gates $name top $near_c2}
foreach name [list MB MT {*}$M7 MCB] {gates $name bottom $near_c1}

# VDD: sources by metal2, the n-well rings by metal1 and contacts on their top side
foreach name [list MB MT {*}$M7] {
    set x [expr {([stripe $name 0] + [stripe $name 1]) / 2.0}]
    wire metal2 1.0 $x $vdd_y $x [expr {$vdd_bottom + 2.5}]
}
foreach name [list MT {*}$M7] {
    set x [expr {([stripe $name 2] + [stripe $name 3]) / 2.0}]
    via locali metal1 [expr {$x - 0.5}] [expr {$block_top - 0.085}] [expr {$x + 0.5}] [expr {$block_top + 0.085}]
    rect metal1 [expr {$x - 0.8}] [expr {$block_top - 0.2}] [expr {$x + 0.8}] [expr {$vdd_bottom + 4}]
    via metal1 metal2 [expr {$x - 0.6}] [expr {$vdd_bottom + 1}] [expr {$x + 0.6}] [expr {$vdd_bottom + 4}]
}

# Miller capacitor
# Six MiM units sit over M7C, whose wiring stays below metal3. Their bottom plates form one metal3
# sheet on OUT and their top plates join on metal4 (CZ) in the gap between the two rows.
set cap_left [expr {[stripe M7C0 0] + 3.0}]
set cap_bottom 100.0
set pitch 33.0
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set index [expr {$row * 3 + $column}]
        lassign [device CC$index sky130_fd_pr__cap_mim_m3_1 [expr {$cap_left + $column * $pitch}] \
            [expr {$cap_bottom + $row * $pitch}] w 30 l 30] cx cy
        if {$row == 0} {
            rect metal4 [expr {$cx - 12}] [expr {$cy + 14.7}] [expr {$cx + 10}] [expr {$cy + 15.9}]
        } else {
            rect metal4 [expr {$cx - 12}] [expr {$cy - 15.9}] [expr {$cx + 10}] [expr {$cy - 14.7}]
        }
        set cap_x($column) $cx
    }
}
set strap [expr {$cap_bottom + 15.2 + 15.8}]
set sheet_right [expr {$cap_x(2) + 15.93}]
rect metal3 $cap_left $cap_bottom $sheet_right [expr {$cap_bottom + $pitch + 30.4}]
foreach column {0 1} {
    via2 [expr {$cap_x($column) + 15.77}] $out_y
}
pin OUT metal3 $sheet_right 110 $width 114

# nfets and resistors
# M3 (A) and M4 (B) share one diffusion row as two-finger units with their drains in the middle,
# with a dummy finger at each end and one between them, because S3 and S4 differ. All seven fingers
# keep one poly pitch, so every active finger has a finger beside it. They are not interleaved,
# because a gradient across the 7 um between their centroids moves A3's offset by microvolts, far
# below its random mismatch.
set mirror_right [fet MM nfet_01v8_lvt 0.5 $nfet_bottom 50 2 7]
tie_gate MM 0
tie_gate MM 3
tie_gate MM 6
gates MM bottom $gate_n 1 2
gates MM bottom $gate_n 4 5

set x [fet M3C nfet_01v8_lvt $mirror_right $nfet_bottom 50 1 1]
set x [fet M4C nfet_01v8_lvt $x $nfet_bottom 50 1 1]

# MCBD, M6 and RZ differ in height, so each stands 0.5 um apart with its ring joined on locali
bridge [expr {$x + 0.25}] 11.0
set x [fet MCBD nfet_01v8_lvt [expr {$x + 0.5}] $nfet_bottom 12.5 1 1]
bridge [expr {$x + 0.25}] 11.0
set m6_left [expr {$x + 0.5}]

# M6 is split into two PCells of four fingers, so that no n diffusion lies more than 15 um from a
# p-tap of the rings (latch-up rule LU.2).
set M6 {M60 M61}
set x $m6_left
foreach name $M6 {set x [fet $name nfet_01v8_lvt $x $nfet_bottom 40 4 4]}
set m6_right $x
bridge [expr {$m6_right + 0.25}] 11.0

# nulling resistor beside M6, with FIRST at its left end and CZ at its right
lassign [resistor_across RZ sky130_fd_pr__res_high_po_2p85 [expr {$m6_right + 0.5}] $nfet_bottom l 16.1 nx 1 guard 1] zx zy
set rz_first [expr {$zx - 9.05}]
set rz_cz [expr {$zx + 9.05}]

# R3 and R4 lie across the cell in one array with a dummy above and below, so both see the same
# surroundings. Their left ends carry S3 and S4, and their right ends VSS.
set res_left 90.0
lassign [resistor_across RD sky130_fd_pr__res_high_po_2p85 $res_left $nfet_bottom l 102 nx 4 guard 1] rx ry
set r3_y [expr {$ry + 1.665}]
set r4_y [expr {$ry - 1.665}]
set rd_pad_left [expr {$rx - 52.0}]
set rd_pad_right [expr {$rx + 52.0}]
set rd_ring_left [expr {$rx - 53.645}]
set rd_ring_right [expr {$rx + 53.645}]

# short the dummies and the VSS ends onto the side rings
foreach {y sides} [list [expr {$ry + 4.995}] {left right} [expr {$ry - 4.995}] {left right} $r3_y right $r4_y right] {
    foreach side $sides {
        if {$side eq "left"} {
            set ring $rd_ring_left
            rect metal1 [expr {$ring - 0.25}] [expr {$y - 0.5}] $rd_pad_left [expr {$y + 0.5}]
        } else {
            set ring $rd_ring_right
            rect metal1 $rd_pad_right [expr {$y - 0.5}] [expr {$ring + 0.25}] [expr {$y + 0.5}]
        }
        via locali metal1 [expr {$ring - 0.085}] [expr {$y - 0.8}] [expr {$ring + 0.085}] [expr {$y + 0.8}]
    }
}

# tie the resistor ring to the rail along its bottom side
set rd_bottom $nfet_bottom
via locali metal2 [expr {$rd_ring_left + 5}] [expr {$rd_bottom - 0.15}] [expr {$rd_ring_right - 5}] [expr {$rd_bottom + 0.15}]
rect metal2 [expr {$rd_ring_left + 5}] 2.0 [expr {$rd_ring_right - 5}] $rd_bottom

# The bias string (RCT2, RCT1, RCB1 to RCB5) is one array of seven 140 um units, turned to lie along
# the cell above R3 and R4. IBIAS, PB and SCB land on its left end.
set string_bottom 36.5
lassign [resistor_across RS sky130_fd_pr__res_high_po_2p85 $res_left $string_bottom l 140 nx 7 guard 1] sx sy
for {set i 0} {$i < 7} {incr i} {set seg($i) [expr {$sy - ($i - 3) * 3.33}]}
set left_pad [expr {$sx - 71.0}]
set right_pad [expr {$sx + 71.0}]
foreach {end a b} [list $right_pad 0 1 $left_pad 3 4 $left_pad 5 6 $right_pad 2 3 $right_pad 4 5] {
    rect metal1 [expr {$end - 1.0}] $seg($b) [expr {$end + 1.0}] $seg($a)
}

# VSS end of the string and its ring, down to the rail
via locali metal1 [expr {$sx + 72.645 - 0.085}] [expr {$seg(6) - 1}] [expr {$sx + 72.645 + 0.085}] [expr {$seg(6) + 1}]
rect metal1 $right_pad [expr {$seg(6) - 0.5}] [expr {$sx + 72.7}] [expr {$seg(6) + 0.5}]
stack metal1 metal3 $right_pad $seg(6)
riser $right_pad 2.0 $seg(6)
via2 $right_pad 2.5

# nfet tracks
set vss_y 11.9
set scb_y 13.6
set vcn_n 17.0
set first_n 20.4
set diode_n 22.2
set d3_y 24.5
set d4_y 26.8
set out_n 29.1
set diode_x 15.0
set vcn_x 21.0
set first_x 30.0
set ibias_x 40.0
set out_x 150.0
set scb_x 87.0
set pb_x $left_pad

track $r3_y [expr {[stripe MM 0] - 0.5}] [expr {$rd_pad_left + 0.5}]
track $r4_y [expr {[stripe MM 4] - 0.5}] [expr {$rd_pad_left + 0.5}]
track $d3_y [expr {[stripe MM 2] - 0.5}] [expr {[stripe M3C 0] + 0.5}]
track $d4_y [expr {[stripe MM 5] - 0.5}] [expr {[stripe M4C 0] + 0.5}]
track $diode_n [expr {$diode_x - 0.5}] [expr {[stripe M3C 1] + 0.5}]
track $first_n [expr {[stripe M4C 1] - 0.5}] [expr {$rz_first + 0.5}]
track $vcn_n [expr {$vcn_x - 0.5}] [expr {[stripe MCBD 1] + 0.5}]
track $scb_y [expr {[stripe MCBD 0] - 0.5}] [expr {$scb_x + 0.5}]
track $out_n [expr {[stripe M60 1] - 0.5}] [expr {$out_x + 0.5}]
track $vss_y [expr {$m6_left - 0.3}] [expr {[stripe M61 4] + 0.5}]

drop MM {0 1 3} $r3_y
drop MM {4 6 7} $r4_y
drop MM 2 $d3_y
drop MM 5 $d4_y
drop M3C 0 $d3_y
drop M3C 1 $diode_n
drop M4C 0 $d4_y
drop M4C 1 $first_n
drop MCBD 0 $scb_y
drop MCBD 1 $vcn_n
foreach name $M6 {
    drop $name [stripes $name 0] $vss_y
    drop $name [stripes $name 1] $out_n
}
foreach y [list $r3_y $r4_y] {stack metal1 metal2 $rd_pad_left $y}

# M6 source and guard ring to VSS
via locali metal1 [expr {$m6_left - 0.085}] [expr {$vss_y - 1}] [expr {$m6_left + 0.085}] [expr {$vss_y + 1}]
rect metal1 [expr {$m6_left - 0.2}] [expr {$vss_y - 0.4}] [expr {[stripe M60 0] + 0.2}] [expr {$vss_y + 0.4}]
foreach {name i} {M60 0 M60 4 M61 4} {
    set x [stripe $name $i]
    wire metal2 1.0 $x $vss_y $x 2.5
}

# nfet gates down to the channel above VSS
foreach name {M3C M4C MCBD} {gates $name bottom $gate_n}
foreach name $M6 {gates $name bottom $gate_n}
line $gate_n [expr {[stripe MM 1] + 0.165}] [expr {$diode_x + 0.5}]
line $gate_n [expr {[stripe M3C 0] + 0.165}] [expr {[stripe MCBD 1] - 0.165}]
line $gate_n [expr {[stripe M60 0] + 0.165}] [expr {[stripe M61 4] - 0.165}]

# metal3 risers
# pair gates and the pins on the left edge
stack metal1 metal3 1.0 $far_c1
stack metal1 metal3 1.0 $inn_y
pin INP metal3 0 [expr {$far_c1 - 0.5}] 1.5 [expr {$far_c1 + 0.5}]
pin INN metal3 0 [expr {$inn_y - 0.5}] 1.5 [expr {$inn_y + 0.5}]

# DIODE from the pair down to M3C and the mirror gates
riser $diode_x $gate_n $diode_p
foreach y [list $diode_p $diode_n] {via2 $diode_x $y}
stack metal1 metal3 $diode_x $gate_n

# VCN from MCBC down to MCBD and the load cascode gates
track $vcn_y [expr {$vcn_x - 0.5}] [expr {[stripe MCBC 1] + 0.5}]
riser $vcn_x $gate_n $vcn_y
foreach y [list $vcn_y $vcn_n] {via2 $vcn_x $y}
stack metal1 metal3 $vcn_x $gate_n

# FIRST from the pair down to M4C, M6 gates and RZ
riser $first_x $gate_n $first_p
foreach y [list $first_p $first_n] {via2 $first_x $y}
stack metal1 metal3 $first_x $gate_n
stack metal1 metal3 $rz_first $zy
riser $rz_first $zy $first_n
via2 $rz_first $first_n

# IBIAS from the bottom edge to the cascode gates and the string
riser $ibias_x 0 $near_c2
stack metal1 metal3 $ibias_x $near_c2
line $near_c2 [expr {$ibias_x - 0.5}] [expr {[stripe M7C3 6] - 0.165}]
stack metal1 metal2 $left_pad $seg(0)
wire metal2 1.0 $ibias_x $seg(0) $left_pad $seg(0)
via2 $ibias_x $seg(0)
pin IBIAS metal3 [expr {$ibias_x - 0.5}] 0 [expr {$ibias_x + 0.5}] 4

# SCB from MCBD up to the string
riser $scb_x $scb_y $seg(2)
via2 $scb_x $scb_y
via2 $scb_x $seg(2)
stack metal1 metal2 $left_pad $seg(2)
wire metal2 1.0 $scb_x $seg(2) $left_pad $seg(2)

# PB from MBC down to the source gates and the string
track $pb_y [expr {[stripe MBC 1] - 0.5}] [expr {$pb_x + 0.5}]
riser $pb_x $seg(1) $pb_y
stack metal1 metal3 $pb_x $seg(1)
via2 $pb_x $pb_y
stack metal1 metal3 $pb_x $near_c1
line $near_c1 [expr {$pb_x - 0.5}] [expr {[stripe MCB 1] - 0.165}]

# OUT from M6 up to the bottom plates
riser $out_x $out_n [expr {$cap_bottom + 0.5}]
via2 $out_x $out_n

# CZ from the nulling resistor up to the top plates
stack metal1 metal4 $rz_cz $zy
rect metal4 [expr {$rz_cz - 0.4}] [expr {$zy - 0.4}] [expr {$rz_cz + 0.4}] [expr {$strap + 1.4}]
rect metal4 [expr {$rz_cz - 0.4}] $strap [expr {$cap_x(2) + 10}] [expr {$strap + 1.4}]

# label the nets that the benches probe
name_net TAIL metal2 [expr {[stripe MP 0] + 1.0}] $tail_y
name_net FIRST metal2 [expr {[stripe MP 2] + 1.0}] $first_p
name_net DIODE metal2 [expr {[stripe MP 4] + 1.0}] $diode_p

puts "opamp_out: drawn, $width um wide"
finish opamp_out
quit -noprompt
