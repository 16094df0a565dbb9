# opamp_in layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] amplifier.tcl]
load opamp_in -force

# place a transistor with its guard ring and return its right edge
proc fet {name kind x y w l nf args} {
    set centre [device $name sky130_fd_pr__$kind $x $y w $w l $l nf $nf guard 1 {*}$args]
    set ::geometry($name) [list {*}$centre $w $l $nf [string index $kind 0]]
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set ::top($name) [expr {$y + $top - $bottom}]
    return [expr {$x + $right - $left}]
}

# connect stripes to a metal2 track at height y
proc tap_stripes {name list y} {
    foreach i $list {
        set x [stripe $name $i]
        via metal1 metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
}

proc tap {name parity y} {
    tap_stripes $name [stripes $name $parity] $y
}

# join the gate contacts of fingers first to last on one side, and run stubs from the end gates to a line
proc gate_group {name first last side line} {
    lassign $::geometry($name) x y w l nf type
    if {$type eq "p"} {lassign {0.22 0.42} near far} else {lassign {0.18 0.37} near far}
    set sign [expr {$side eq "top" ? 1 : -1}]
    set inner [expr {$y + $sign * ($w / 2.0 + $near)}]
    set outer [expr {$y + $sign * ($w / 2.0 + $far)}]
    rect metal1 [expr {[stripe $name $first] + 0.165}] [expr {min($inner, $outer)}] \
        [expr {[stripe $name [expr {$last + 1}]] - 0.165}] [expr {max($inner, $outer)}]
    foreach j [lsort -unique -integer [list $first $last]] {
        set gate [expr {([stripe $name $j] + [stripe $name [expr {$j + 1}]]) / 2.0}]
        wire metal1 0.5 $gate $outer $gate $line
    }
}

proc gates {name side line} {
    gate_group $name 0 [expr {[lindex $::geometry($name) 4] - 1}] $side $line
}

# tie the gate contact of a dummy finger to the guard ring beside it, through a contact of its own
proc dummy_gate {name finger side} {
    lassign $::geometry($name) x y w l nf type
    lassign [expr {$type eq "p" ? {0.22 0.83} : {0.18 0.785}}] near edge
    set sign [expr {$side eq "top" ? 1 : -1}]
    set inner [expr {$y + $sign * ($w / 2.0 + $near)}]
    set ring [expr {$y + $sign * ($w / 2.0 + $edge)}]
    set x1 [expr {[stripe $name $finger] + 0.165}]
    set x2 [expr {[stripe $name [expr {$finger + 1}]] - 0.165}]
    rect metal1 $x1 [expr {min($inner, $ring)}] $x2 [expr {max($inner, $ring)}]
    set middle [expr {($x1 + $x2) / 2.0}]
    via locali metal1 [expr {$middle - 0.3}] [expr {$ring - 0.085}] [expr {$middle + 0.3}] [expr {$ring + 0.085}]
}

# carry every stripe of a row on metal1 across the ring to the row above, which has the same nets
proc join_rows {lower upper} {
    lassign $::geometry($lower) x y w l nf
    set y2 [expr {[lindex $::geometry($upper) 1] - [lindex $::geometry($upper) 2] / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [stripe $lower $i]
        rect metal1 [expr {$xs - 0.115}] [expr {$y + $w / 2.0 - 0.2}] [expr {$xs + 0.115}] [expr {$y2 + 0.2}]
    }
}

# floorplan in um
set vss_top 5.0
set vdd_bottom 181.0
set nfet_bottom 10.0
set pfet_bottom 70.0
set gate_n 7.5
set near_c1 68.0
set far_c1 66.0
set inn_run 64.0
set near_c2 176.5
set far_c2 178.5

# input pair
# M1 and M2 form a cross-coupled quad (M1 upper left and lower right) in one n-well, so a linear
# gradient of threshold or oxide in either direction cancels. Each quadrant is two rows of 23.75 um
# fingers, so that no p diffusion lies more than 15 um from the rings (LU.3), and each row is one
# PCell of 12 fingers: a dummy, five of one device, five of the other and a dummy, so the outer
# active fingers see the same poly and diffusion as the inner ones. The two halves of a row share
# their middle tail stripe, which leaves each dummy on the drain beside it (MDP, MDN), gate off at
# VDD. The two rows of a quadrant pair carry their stripes straight across the ring between them and
# take their gates out at the far sides, Q1 and Q2 into a channel of their own.
set quad_w 23.75
set quad_gap 3.0
set quad_right [fet Q0 pfet_01v8_lvt 0.5 $pfet_bottom $quad_w 6 12 topc 0 viagl 100 viagr 100]
fet Q1 pfet_01v8_lvt 0.5 $top(Q0) $quad_w 6 12 botc 0 viagl 100 viagr 100
fet Q2 pfet_01v8_lvt 0.5 [expr {$top(Q1) + $quad_gap}] $quad_w 6 12 topc 0 viagl 100 viagr 100
fet Q3 pfet_01v8_lvt 0.5 $top(Q2) $quad_w 6 12 botc 0 viagl 100 viagr 100
set quad_top $top(Q3)
join_rows Q0 Q1
join_rows Q2 Q3
rect nwell 0.235 $top(Q1) [expr {$quad_right + 0.265}] [expr {$top(Q1) + $quad_gap}]

# dummy gates to the rings, and the rings to VDD up both sides
foreach {name side} {Q0 bottom Q1 top Q2 bottom Q3 top} {
    foreach finger {0 11} {dummy_gate $name $finger $side}
}
foreach {x1 x2 x3} [list 0.385 0.615 1.885 [expr {$quad_right + 0.115}] [expr {$quad_right - 0.115}] [expr {$quad_right - 1.385}]] {
    rect metal1 [expr {min($x1, $x2)}] [expr {$pfet_bottom + 1.0}] [expr {max($x1, $x2)}] [expr {$quad_top + 0.5}]
    rect metal1 [expr {min($x1, $x3)}] [expr {$quad_top + 0.5}] [expr {max($x1, $x3)}] [expr {$vdd_bottom + 4}]
    set middle [expr {($x1 + $x3) / 2.0}]
    via metal1 metal2 [expr {$middle - 0.45}] [expr {$vdd_bottom + 1}] [expr {$middle + 0.45}] [expr {$vdd_bottom + 3.8}]
}

# pair tracks, each row on its own, joined by metal3
set tail_high 158.5
set trimp_high 140.0
set trimn_high 137.5
set tail_low 100.0
set trimp_low 92.5
set trimn_low 90.0
set first [expr {[stripe Q0 0] - 0.5}]
set last [expr {[stripe Q0 12] + 0.5}]
track $trimp_high $first $last
track $trimn_high $first $last
track $trimp_low $first $last
track $trimn_low $first $last
track $tail_low $first $last
tap_stripes Q2 {0 1 3 5} $trimp_high
tap_stripes Q3 {2 4 6 8 10} $tail_high
tap_stripes Q2 {7 9 11 12} $trimn_high
tap_stripes Q0 {0 1 3 5} $trimn_low
tap_stripes Q1 {2 4 6 8 10} $tail_low
tap_stripes Q0 {7 9 11 12} $trimp_low

# pair gates: upper row to the channel below VDD, lower row to the channel above the nfets
set inp_x 30.0
set inn_x 27.0
gate_group Q3 1 5 top $near_c2
gate_group Q3 6 10 top $far_c2
gate_group Q0 1 5 bottom $near_c1
gate_group Q0 6 10 bottom $far_c1
line $near_c2 [expr {[stripe Q3 1] + 0.165}] [expr {[stripe Q3 6] - 0.165}]
line $far_c2 [expr {$inn_x - 0.5}] [expr {[stripe Q3 11] - 0.165}]
line $near_c1 [expr {[stripe Q0 1] + 0.165}] [expr {[stripe Q0 6] - 0.165}]
line $far_c1 [expr {$inp_x - 0.5}] [expr {[stripe Q0 11] - 0.165}]

# middle channel: each half of a line takes the stubs from one side, and metal3 joins the halves
set low_line [expr {$top(Q1) + 1.0}]
set high_line [expr {$low_line + 1.0}]
set split [stripe Q1 6]
set inp_join 45.0
set inn_join 48.0
gate_group Q1 1 5 top $low_line
gate_group Q1 6 10 top $low_line
gate_group Q2 1 5 bottom $high_line
gate_group Q2 6 10 bottom $high_line
line $low_line [expr {[stripe Q1 1] + 0.165}] [expr {$split - 0.165}]
line $low_line [expr {$split + 0.165}] [expr {[stripe Q1 11] - 0.165}]
line $high_line [expr {[stripe Q2 1] + 0.165}] [expr {$split - 0.165}]
line $high_line [expr {$split + 0.165}] [expr {[stripe Q2 11] - 0.165}]
stack metal1 metal3 $inn_x $low_line
stack metal1 metal3 $inp_x $high_line
riser $inp_join $far_c1 $low_line
stack metal1 metal3 $inp_join $far_c1
stack metal1 metal3 $inp_join $low_line
riser $inn_join $high_line $far_c2
stack metal1 metal3 $inn_join $high_line
stack metal1 metal3 $inn_join $far_c2

# bias, tail and second-stage pfets
# The cascodes (gate IBIAS) and the PB-gated sources share one row of 100 um fingers, so the nets
# between them (XB, T1, T7, XCB) are straight metal2 tracks under the Miller capacitor.
set block_left 88.5
set x $block_left
set x [fet MCBC pfet_01v8_lvt $x $pfet_bottom 100 4 1]
set x [fet MBC pfet_01v8_lvt $x $pfet_bottom 100 4 2]
# MTC and M7C are split into PCells of four and six fingers, so that no p diffusion lies more
# than 15 um from an n-tap of the rings (latch-up rule LU.3).
set MTC {MTC0 MTC1 MTC2 MTC3}
set M7C {M7C0 M7C1}
foreach name $MTC {set x [fet $name pfet_01v8_lvt $x $pfet_bottom 100 4 4]}
foreach name $M7C {set x [fet $name pfet_01v8_lvt $x $pfet_bottom 100 4 6]}
set ring_left $x
set x [fet MB pfet_01v8_lvt $x $pfet_bottom 100 2 1 viagt 100]
set x [fet MT pfet_01v8_lvt $x $pfet_bottom 100 2 8 viagt 100]
set x [fet M7 pfet_01v8_lvt $x $pfet_bottom 100 2 6 viagt 100]
set block_top [expr {$pfet_bottom + 101.66}]

# MCB is half as tall, so it stands apart with its ring joined on locali and its well merged
set m7_right $x
set x [expr {$x + 0.5}]
set block_right [fet MCB pfet_01v8_lvt $x [expr {$block_top - 51.66}] 50 2 1 viagt 100]
bridge [expr {$m7_right + 0.25}] 125.0
rect nwell [expr {$m7_right - 0.3}] [expr {$block_top - 51.9}] [expr {$x + 0.3}] [expr {$block_top + 0.2}]
rect metal1 $ring_left [expr {$block_top - 0.115}] [expr {$block_right - 0.1}] [expr {$block_top + 0.115}]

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
set ibias_x 82.0
set vcn_x 84.0
set pb_stub 244.0

track $vdd_y [expr {[stripe MB 0] - 0.5}] [expr {[stripe MCB 0] + 0.5}]
track $xb_y [expr {[stripe MBC 0] - 0.5}] [expr {[stripe MB 1] + 0.5}]
track $t1_y [expr {[stripe MTC0 0] - 0.5}] [expr {[stripe MT 7] + 0.5}]
track $tail_high $first [expr {[stripe MTC3 3] + 0.5}]
track $t7_y [expr {[stripe M7C0 0] - 0.5}] [expr {[stripe M7 5] + 0.5}]
track $out_y [expr {[stripe M7C0 1] - 0.5}] [expr {[stripe M7C1 5] + 0.5}]
track $xcb_y [expr {[stripe MCBC 0] - 0.5}] [expr {[stripe MCB 1] + 0.5}]
track $vcn_y [expr {$vcn_x - 0.5}] [expr {[stripe MCBC 1] + 0.5}]
track $pb_y [expr {[stripe MBC 1] - 0.5}] [expr {$pb_stub + 0.5}]

tap MCBC 0 $xcb_y
tap MCBC 1 $vcn_y
tap MBC 0 $xb_y
tap MBC 1 $pb_y
foreach name $MTC {
    tap $name 0 $t1_y
    tap $name 1 $tail_high
}
foreach name $M7C {
    tap $name 0 $t7_y
    tap $name 1 $out_y
}
foreach name {MB MT M7 MCB} {tap $name 0 $vdd_y}
tap MB 1 $xb_y
tap MT 1 $t1_y
tap M7 1 $t7_y
tap MCB 1 $xcb_y

# cascode gates up to IBIAS, source gates down to PB
foreach name [list MCBC MBC {*}$MTC {*}$M7C] {gates $name top $near_c2}
line $near_c2 [expr {$ibias_x - 0.5}] [expr {[stripe M7C1 6] - 0.165}]
foreach name {MB MT M7 MCB} {gates $name bottom $near_c1}
line $near_c1 104.3 [expr {[stripe MCB 1] - 0.165}]
wire metal2 1.0 $pb_stub $pb_y $pb_stub $near_c1
stack metal1 metal2 $pb_stub $near_c1

# VDD: sources by metal2, the n-well ring by metal1
foreach x {240.0 256.0 265.0} {
    wire metal2 1.0 $x $vdd_y $x [expr {$vdd_bottom + 2.5}]
}
foreach x {237.0 249.0 261.0} {
    rect metal1 [expr {$x - 1}] [expr {$block_top - 0.2}] [expr {$x + 1}] [expr {$vdd_bottom + 4}]
    via metal1 metal2 [expr {$x - 0.8}] [expr {$vdd_bottom + 1}] [expr {$x + 0.8}] [expr {$vdd_bottom + 4}]
}

# Miller capacitor
# Ten MiM units sit over the pfet row, whose wiring stays below metal3. Their bottom plates form one
# metal3 sheet on OUT and their top plates join on metal4 (CZ) in the gap between the two rows.
set cap_left 92.0
set cap_bottom 100.0
set pitch 33.0
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set index [expr {$row * 5 + $column}]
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
rect metal4 [expr {$cap_x(0) - 12}] $strap [expr {$cap_x(4) + 10}] [expr {$strap + 1.4}]
set sheet_right [expr {$cap_x(4) + 15.93}]
rect metal3 $cap_left $cap_bottom $sheet_right [expr {$cap_bottom + $pitch + 30.4}]
foreach column {2 3} {
    via2 [expr {$cap_x($column) + 15.77}] $out_y
}
pin OUT metal3 $sheet_right 110 $width 114

# nfets and resistors
# R3 and R4 are each drawn as two series halves in the order ABBA (A R3, B R4) between dummies,
# so that a gradient along the row moves both by the same amount. The halves of one resistor meet
# at their lower ends, and the upper ends carry S3, S4 and VSS.
lassign [device RL sky130_fd_pr__res_high_po_5p73 0.5 $nfet_bottom l 43 nx 6 guard 1] rx ry
set res_x {}
for {set i 0} {$i < 6} {incr i} {lappend res_x [expr {$rx + ($i - 2.5) * 6.21}]}
set pad_top [expr {$ry + 22.5}]
set pad_bottom [expr {$ry - 22.5}]
lassign $res_x dum_left a1 b1 b2 a2 dum_right
foreach x [list $dum_left $dum_right] {
    rect metal1 [expr {$x - 2.845}] [expr {$pad_bottom - 1.0}] [expr {$x + 2.845}] [expr {$pad_top + 1.0}]
    rect metal1 [expr {$x - 1}] 2.0 [expr {$x + 1}] [expr {$pad_bottom - 0.5}]
    via metal1 metal2 [expr {$x - 0.8}] 1.0 [expr {$x + 0.8}] 4.0
}
rect metal1 [expr {$b2 - 2.845}] [expr {$pad_top - 1.0}] [expr {$dum_right}] [expr {$pad_top + 1.0}]
rect metal1 [expr {$b1 - 2.845}] [expr {$pad_bottom - 1.0}] [expr {$b2 + 2.845}] [expr {$pad_bottom + 1.0}]
stack metal1 metal2 $a1 $pad_bottom
stack metal1 metal2 $a2 $pad_bottom
wire metal2 1.0 $a1 $pad_bottom $a2 $pad_bottom

# M3 and M4 interleave as two-finger units in the order ABBAABBA (A M3, B M4) in two rows of
# 23.75 um fingers, one PCell of 22 fingers each, so that both share one centroid and no n diffusion
# lies more than 15 um from the rings (LU.2). Each unit keeps its source outside, because S3 and S4
# differ, so a finger with its gate off at VSS (MDS) stands where an A unit meets a B unit, and the
# end fingers are dummies on S3 (MDL). Every finger then sees the same poly and diffusion. The upper
# row carries its stripes down to the lower one and takes its gates out at the top.
set load_w 23.75
set res_right [expr {2 * $rx - 0.5}]
bridge [expr {$res_right + 0.25}] 20.0
set load_left [expr {$res_right + 0.5}]
set load_right [fet L0 nfet_01v8_lvt $load_left $nfet_bottom $load_w 2 22 topc 0 viagl 100 viagr 100]
fet L1 nfet_01v8_lvt $load_left $top(L0) $load_w 2 22 botc 0 viagl 100 viagr 100
set load_top $top(L1)
join_rows L0 L1
set x $load_right

# cascodes, MCBD, M6 and RZ differ in height, so each stands 0.5 um apart with its ring joined on locali
bridge [expr {$x + 0.25}] 45.0
set x [fet M3C nfet_01v8_lvt [expr {$x + 0.5}] $nfet_bottom 50 1 2]
set x [fet M4C nfet_01v8_lvt $x $nfet_bottom 50 1 2]
bridge [expr {$x + 0.25}] 17.0
set mcbd_right [fet MCBD nfet_01v8_lvt [expr {$x + 0.5}] $nfet_bottom 12.5 1 1]
set m6_left 104.0
set m6_right [fet M6 nfet_01v8_lvt $m6_left $nfet_bottom 20 4 8]
bridge [expr {$m6_right + 0.25}] 12.0

# nulling resistor beside M6, with TRIMP at its left end and CZ at its right
lassign [resistor_across RZ sky130_fd_pr__res_high_po_2p85 [expr {$m6_right + 0.5}] $nfet_bottom l 25 nx 1 guard 1] zx zy
set rz_trimp [expr {$zx - 13.5}]
set rz_cz [expr {$zx + 13.5}]
set cz_x $rz_cz

# load dummies and separators to the outer rings, and the rings down both sides to VSS
foreach finger {0 3 8 13 18 21} {
    dummy_gate L0 $finger bottom
    dummy_gate L1 $finger top
}
foreach {x1 x2} [list [expr {$load_left - 0.115}] [expr {$load_left + 0.115}] [expr {$load_right + 0.115}] [expr {$load_right - 0.115}]] {
    rect metal1 [expr {min($x1, $x2)}] 0.5 [expr {max($x1, $x2)}] [expr {$load_top - 1.0}]
}
foreach x [list [expr {$load_left - 1.0}] [expr {$load_right + 1.0}]] {
    rect metal1 [expr {$x - 1.0}] 0.5 [expr {$x + 1.0}] 4.5
}
foreach x [list [expr {$load_left - 1.0}] [expr {$load_right + 1.0}]] {
    via metal1 metal2 [expr {$x - 0.8}] 1.0 [expr {$x + 0.8}] 4.0
}

set vss_y 12.0
set scb_y 14.5
set vcn_n 17.0
set out_n 19.5
set trimp_n 22.0
set trimn_n 24.5
set d3_y 27.0
set d4_y 29.5
set s3_y 32.0
set s4_y 34.5
set trimn_x 67.5
set trimp_x 70.0
set tail_x 65.0
set scb_x 103.5
set vcn_local 97.5

track $s3_y [expr {$a1 - 0.5}] [expr {[stripe L0 22] + 0.5}]
track $s4_y [expr {$b1 - 0.5}] [expr {[stripe L0 18] + 0.5}]
track $d3_y [expr {[stripe L0 2] - 0.5}] [expr {[stripe M3C 2] + 0.5}]
track $d4_y [expr {[stripe L0 5] - 0.5}] [expr {[stripe M4C 2] + 0.5}]
track $trimn_n [expr {$trimn_x - 0.5}] [expr {[stripe M3C 1] + 0.5}]
track $trimp_n [expr {$trimp_x - 0.5}] [expr {$zx - 13.0}]
track $vcn_n [expr {$vcn_x - 0.5}] [expr {[stripe MCBD 1] + 0.5}]
track $scb_y [expr {[stripe MCBD 0] - 0.5}] [expr {$scb_x + 0.5}]
track $out_n [expr {[stripe M6 1] - 0.5}] [expr {[stripe M6 7] + 0.5}]
track $vss_y [expr {$m6_left - 0.3}] [expr {[stripe M6 8] + 0.5}]

tap_stripes L0 {0 1 3 9 11 13 19 21 22} $s3_y
tap_stripes L0 {2 10 12 20} $d3_y
tap_stripes L0 {4 6 8 14 16 18} $s4_y
tap_stripes L0 {5 7 15 17} $d4_y
tap M3C 0 $d3_y
tap M3C 1 $trimn_n
tap M4C 0 $d4_y
tap M4C 1 $trimp_n
tap MCBD 0 $scb_y
tap MCBD 1 $vcn_n
tap M6 0 $vss_y
tap M6 1 $out_n

# M6 source and guard ring to VSS
via locali metal1 [expr {$m6_left - 0.085}] [expr {$vss_y - 1}] [expr {$m6_left + 0.085}] [expr {$vss_y + 1}]
rect metal1 [expr {$m6_left - 0.2}] [expr {$vss_y - 0.4}] [expr {[stripe M6 0] + 0.2}] [expr {$vss_y + 0.4}]
foreach x {110.0 130.0} {wire metal2 1.0 $x $vss_y $x 2.5}

# nfet gates down to the channel above VSS
set gate_upper [expr {$load_top + 1.86}]
foreach {first last} {1 2 4 7 9 12 14 17 19 20} {
    gate_group L0 $first $last bottom $gate_n
    gate_group L1 $first $last top $gate_upper
}
line $gate_upper [expr {[stripe L1 1] + 0.165}] [expr {[stripe L1 21] - 0.165}]
foreach name {M3C M4C MCBD} {gates $name bottom $gate_n}
gates M6 bottom $gate_n
line $gate_n [expr {[stripe L0 1] + 0.165}] [expr {[stripe L0 21] - 0.165}]
line $gate_n [expr {[stripe M3C 0] + 0.165}] [expr {[stripe MCBD 1] - 0.165}]
line $gate_n [expr {[stripe M6 0] + 0.165}] [expr {$zx - 13.2}]

# The bias string (RCT2, RCT1, RCB1 to RCB5) is one array of seven 143 um units, turned to lie along
# the cell above M6 because it is taller than the cell. IBIAS, PB and SCB land on its left end.
set string_bottom 37.0
lassign [resistor_across RS sky130_fd_pr__res_high_po_2p85 $m6_left $string_bottom l 143 nx 7 guard 1] sx sy
for {set i 0} {$i < 7} {incr i} {set seg($i) [expr {$sy - ($i - 3) * 3.33}]}
set left_pad [expr {$sx - 72.5}]
set right_pad [expr {$sx + 72.5}]
foreach {end a b} [list $right_pad 0 1 $left_pad 3 4 $left_pad 5 6 $right_pad 2 3 $right_pad 4 5] {
    rect metal1 [expr {$end - 1.0}] $seg($b) [expr {$end + 1.0}] $seg($a)
}

# VSS end of the string and its ring
via locali metal1 [expr {$sx + 74.145 - 0.085}] [expr {$seg(6) - 1}] [expr {$sx + 74.145 + 0.085}] [expr {$seg(6) + 1}]
rect metal1 [expr {$right_pad}] [expr {$seg(6) - 0.5}] [expr {$sx + 74.2}] [expr {$seg(6) + 0.5}]
stack metal1 metal3 $right_pad $seg(6)
riser $right_pad 2.0 $seg(6)
via2 $right_pad 2.5

# IBIAS from the column, PB from its gate line, SCB down to MCBD
stack metal1 metal2 $left_pad $seg(0)
wire metal2 1.0 $ibias_x $seg(0) $left_pad $seg(0)
via2 $ibias_x $seg(0)
stack metal1 metal3 $left_pad $near_c1
stack metal1 metal3 $left_pad $seg(1)
riser $left_pad $seg(1) $near_c1
stack metal1 metal2 $left_pad $seg(2)
wire metal2 1.0 $scb_x $seg(2) $left_pad $seg(2)
via2 $scb_x $seg(2)
riser $scb_x $scb_y $seg(2)
via2 $scb_x $scb_y

# metal3 risers
# input pair
riser $tail_x $tail_low $tail_high
via2 $tail_x $tail_low
via2 $tail_x $tail_high

riser $inp_x 0 $near_c2
stack metal1 metal3 $inp_x $near_c2
stack metal1 metal3 $inp_x $far_c1

riser $inn_x $inn_run $far_c2
stack metal1 metal3 $inn_x $far_c2
stack metal1 metal3 $inn_x $near_c1
via2 $inn_x $inn_run
track $inn_run [expr {$inn_x - 0.5}] [expr {$width - 1.5}]
via2 [expr {$width - 2.0}] $inn_run
pin INN metal3 [expr {$width - 2.5}] [expr {$inn_run - 1.5}] $width [expr {$inn_run + 1.5}]

riser $trimn_x 0 $trimn_high
foreach y [list $trimn_high $trimn_low $trimn_n] {via2 $trimn_x $y}
stack metal1 metal3 $trimn_x $gate_n
stack metal1 metal3 $trimn_x $gate_upper

riser $trimp_x 0 $trimp_high
foreach y [list $trimp_high $trimp_low $trimp_n] {via2 $trimp_x $y}

# bias and load cascode gates through the column between the pair and the pfet row
riser $ibias_x 0 $near_c2
stack metal1 metal3 $ibias_x $near_c2
riser $vcn_x $vcn_n $vcn_y
via2 $vcn_x $vcn_n
via2 $vcn_x $vcn_y
riser $vcn_local $gate_n $vcn_n
via2 $vcn_local $vcn_n
stack metal1 metal3 $vcn_local $gate_n

# R3 and R4 upper ends
foreach {x y} [list $a1 $s3_y $b1 $s4_y] {
    stack metal1 metal3 $x $pad_top
    riser $x $y $pad_top
    via2 $x $y
}

# M6 gate and nulling resistor on TRIMP
riser $rz_trimp $gate_n $trimp_n
via2 $rz_trimp $trimp_n
stack metal1 metal3 $rz_trimp $zy
stack metal1 metal3 $rz_trimp $gate_n

# OUT down to M6 drains
riser 120.0 $out_n [expr {$cap_bottom + 0.5}]
via2 120.0 $out_n

# CZ from the nulling resistor up to the top plates
stack metal1 metal4 $cz_x $zy
rect metal4 [expr {$cz_x - 0.4}] [expr {$zy - 0.4}] [expr {$cz_x + 0.4}] [expr {$cap_bottom + 1.0}]

# bottom-edge ports
pin INP metal3 [expr {$inp_x - 0.5}] 0 [expr {$inp_x + 0.5}] 4
pin TRIMN metal3 [expr {$trimn_x - 0.5}] 0 [expr {$trimn_x + 0.5}] 4
pin TRIMP metal3 [expr {$trimp_x - 0.5}] 0 [expr {$trimp_x + 0.5}] 4
pin IBIAS metal3 [expr {$ibias_x - 0.5}] 0 [expr {$ibias_x + 0.5}] 4

puts "opamp_in: drawn, $width um wide"
finish opamp_in
quit -noprompt
