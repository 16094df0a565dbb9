# trim_dac layout

source [file join [file dirname [info script]] draw.tcl]
load trim_dac -force

# floorplan in um
set width 188.0
set height 209.0
set vdd_bottom 204.0

# a metal2 track from x1 to x2 at height y
proc track {y x1 x2 {half 0.2}} {
    rect metal2 [expr {min($x1, $x2) - 0.25}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $half}]
}

# via1 from a metal1 line onto a metal2 track at x y
proc drop {x y} {
    via metal1 metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a metal1 line from y1 to a via1 at y2
proc line {x y1 y2 {half 0.2}} {
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    drop $x $y2
}

# a metal3 riser from y1 to y2 at one x, with a via2 at each height in vias
proc riser {x y1 y2 {vias ""}} {
    if {$vias eq ""} {
        set vias [list $y1 $y2]
    }
    rect metal3 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.25}]
    foreach y $vias {
        via metal2 metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# a drain stripe at x taken sideways over y1 to y1 + 0.3 and on as a line to a track at y2
proc leg {x y1 sign y2} {
    set outer [expr {$x + $sign * 0.75}]
    rect metal1 [expr {min($x, $outer) - 0.115}] $y1 [expr {max($x, $outer) + 0.115}] [expr {$y1 + 0.3}]
    line [expr {$x + $sign * 0.55}] $y1 $y2
}

# rails
pin VSS metal2 0 0 $width 5.0
pin VDD metal2 0 $vdd_bottom $width $height

# resistor row: 220 segments of W 0.35, L 125 at a pitch of 0.83
set seg_pitch 0.83
set seg_count 220
set row_x [expr {$width / 2.0}]
set row_y 103.55
set pad_low [expr {$row_y - 64.55}]
set pad_high [expr {$row_y + 64.55}]
proc seg_x {i} {
    return [expr {$::row_x + ($i - ($::seg_count - 1) / 2.0) * $::seg_pitch}]
}

# join the bottom or top pads of two neighbouring segments
proc link {i end} {
    set y [expr {$end eq "top" ? $::pad_high - 0.5 : $::pad_low}]
    rect metal1 [expr {[seg_x $i] - 0.125}] $y [expr {[seg_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.5}]
}

# Ladder A, its attenuator and the gate resistors to VCM fill the left half, and the right half is
# their mirror image with ladder B, so the two ladders and the two gate networks see the same
# gradient about the centre. A unit is four segments and a half unit two, so every unit ends at the
# bottom pads and every ratio is a ratio of segment counts. Two dummy segments close each end.
set left_units {
    RTA1 4 STA MTA   RTA2 4 MTA LA0   RLA0B 4 LA0 MA0  RLA0A 4 MA0 SA0  RSA0 4 LA0 LA1
    RLA1B 4 LA1 MA1  RLA1A 4 MA1 SA1  RSA1 4 LA1 LA2   RLA2B 4 LA2 MA2  RLA2A 4 MA2 SA2
    RSA2 4 LA2 LA3   RLA3B 4 LA3 MA3  RLA3A 4 MA3 SA3  RSA3 4 LA3 LA4   RLA4B 4 LA4 MA4
    RLA4A 4 MA4 SA4  RSA4 4 LA4 LA5   RLA5B 4 LA5 MA5  RLA5A 4 MA5 SA5  RAP0 4 LA5 XA
    RAP1 4 XA VTP    RAP2 4 VTP XA    RAP3 4 XA VTP    RAP4 4 VTP XA
    RPN1 2 VTP VCM   RPN2 2 VCM VTP   RPN3 2 VTP VCM   RPN4 2 VCM VTP   RPN5 2 VTP VCM
    RPN6 2 VCM VTP
}
set mirror_names {LA LB MA MB SA SB STA STB MTA MTB XA XB VTP VTN}
set units {}
set first 2
foreach {name count left right} $left_units {
    lappend units [list $first $count $left $right]
    incr first $count
}
foreach unit [lreverse $units] {
    lassign $unit start count left right
    set mirrored [expr {$seg_count - 1 - ($start + $count - 1)}]
    lappend units [list $mirrored $count [string map $mirror_names $right] [string map $mirror_names $left]]
}

device_at ladder sky130_fd_pr__res_high_po_0p35 $row_x $row_y l 125 nx $seg_count guard 0

# chain the segments of each unit, and collect the unit ends
set ends {}
foreach unit $units {
    lassign $unit start count left right
    for {set k 0} {$k < $count - 1} {incr k} {
        link [expr {$start + $k}] [expr {$k % 2 ? "bottom" : "top"}]
    }
    lappend ends [list $start $left] [list [expr {$start + $count - 1}] $right]
}

# join neighbouring ends of one net, and keep one end of each junction for the channel
set taps {}
set previous {}
foreach end [lsort -integer -index 0 $ends] {
    lassign $end seg net
    if {$previous ne "" && [lindex $previous 1] eq $net && [lindex $previous 0] == $seg - 1} {
        link [lindex $previous 0] bottom
    } else {
        lappend taps $end
    }
    set previous $end
}

# short the dummy segments to VSS
foreach i [list 0 [expr {$seg_count - 2}]] {
    link $i top
    link $i bottom
}

# channel rows under the resistor row
array set row {LA 34.3 LB 34.3 XA 35.2 XB 35.2 VTP 36.1 VTN 36.1 VCM 37.0 VSS 37.9}
track $row(VSS) 1.0 [expr {$width - 1.0}]
foreach i [list 0 [expr {$seg_count - 2}]] {
    line [seg_x $i] [expr {$pad_low + 0.3}] $row(VSS) 0.125
}
riser 1.0 2.5 $row(VSS)

# take every junction of a channel net down to its row, and remember each pad of the switch nets
array set span {}
foreach end $taps {
    lassign $end seg net
    set x [seg_x $seg]
    set key [regsub {[0-9]+$} $net ""]
    if {[info exists row($key)]} {
        line $x [expr {$pad_low + 0.3}] $row($key) 0.125
        lappend span($net) $x
    } elseif {$key in {SA SB STA STB}} {
        set pad($net) $x
    }
}

# risers of the aux gates and of VCM, at these x
set riser_x(VTP) 75.0
set riser_x(VTN) 112.0
set riser_x(VCM) 94.0
foreach net {VTP VTN VCM} {
    lappend span($net) $riser_x($net)
}
foreach net [array names span] {
    set key [regsub {[0-9]+$} $net ""]
    set xs [lsort -real $span($net)]
    track $row($key) [lindex $xs 0] [lindex $xs end]
}

# switch band in um
set strip_low 5.5
set n_y 7.5
set channel_a {8.8 9.5 10.2 10.9 11.6 12.3 13.0 13.7}
set p_y 15.355
set vdd_strip 16.8
set ref_strip 20.5
set s_y 26.38
set b0 31.8
set b1 32.5

# wells and taps
rect nwell 1.0 14.1 [expr {$width - 1.0}] 18.5
rect nwell 1.0 20.0 [expr {$width - 1.0}] 31.0
tap_strip psd 1.0 $strip_low [expr {$width - 1.0}] [expr {$strip_low + 0.9}]
tap_strip nsd 1.5 $vdd_strip [expr {$width - 1.5}] [expr {$vdd_strip + 0.9}]
tap_strip nsd 1.5 $ref_strip [expr {$width - 1.5}] [expr {$ref_strip + 0.9}]
for {set x 3.0} {$x < $width - 2.0} {set x [expr {$x + 20.0}]} {
    rect metal1 [expr {$x - 0.3}] 3.0 [expr {$x + 0.3}] [expr {$strip_low + 0.5}]
    via metal1 metal2 [expr {$x - 0.15}] 3.3 [expr {$x + 0.15}] 4.5
}

# the switch-band devices: nfets and REF-well pfets with gate contacts on top, VDD-well pfets below
proc nfet {name x} {
    device_at $name sky130_fd_pr__nfet_01v8 $x $::n_y w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 viagt 100
    rect metal1 [expr {$x - 0.335}] [expr {$::strip_low + 0.5}] [expr {$x - 0.105}] [expr {$::n_y - 0.2}]
}
proc pfet_vdd {name x} {
    device_at $name sky130_fd_pr__pfet_01v8 $x $::p_y w 1 l 0.35 nf 1 guard 0 topc 0 botc 1 viagb 100
    rect metal1 [expr {$x - 0.435}] [expr {$::p_y + 0.5}] [expr {$x - 0.205}] [expr {$::vdd_strip + 0.5}]
}
proc pfet_ref {name x} {
    device_at $name sky130_fd_pr__pfet_01v8_lvt $x $::s_y w 8 l 0.35 nf 1 guard 0 topc 1 botc 0 viagt 100
    rect metal1 [expr {$x - 0.435}] [expr {$::ref_strip + 0.5}] [expr {$x - 0.205}] [expr {$::s_y - 3.9}]
}
proc a_row {i} {
    return [lindex $::channel_a $i]
}

# Each bit has its first inverter and its ladder A switch under the SA pad, and its second inverter
# and its ladder B switch under the SB pad; TkB crosses between them on a row of its own.
set n_gate [expr {$n_y + 0.33}]
set n_drain [expr {$n_y - 0.365}]
set p_gate [expr {$p_y - 0.64}]
set p_drain [expr {$p_y - 0.32}]
set s_gate [expr {$s_y + 4.14}]
set s_drain [expr {$s_y + 3.52}]
for {set k 0} {$k < 6} {incr k} {
    set xs $pad(SA$k)
    set xr $pad(SB$k)
    set tb [a_row [expr {$k + 2}]]

    # first inverter, TRIMk to TkB
    nfet MIN$k [expr {$xs - 6.0}]
    pfet_vdd MIP$k [expr {$xs - 6.0}]
    line [expr {$xs - 6.0}] $n_gate [a_row 0] 0.145
    line [expr {$xs - 6.0}] $p_gate [a_row 0] 0.145
    leg [expr {$xs - 5.78}] $n_drain 1 $tb
    leg [expr {$xs - 5.68}] $p_drain 1 $tb
    track [a_row 0] [expr {$xs - 7.0}] [expr {$xs - 6.0}]
    riser [expr {$xs - 7.0}] 0.25 [a_row 0] [a_row 0]
    pin TRIM$k metal3 [expr {$xs - 7.5}] 0 [expr {$xs - 6.5}] 1.5

    # ladder A switch, TkB to SAk
    nfet MSAN$k [expr {$xs - 2.0}]
    pfet_ref MSAP$k [expr {$xs - 2.0}]
    line [expr {$xs - 2.0}] $n_gate $tb 0.145
    line [expr {$xs - 2.0}] $s_gate $b0 0.145
    leg [expr {$xs - 1.78}] $n_drain 1 [a_row 1]
    leg [expr {$xs - 1.68}] [expr {$s_drain - 0.3}] 1 $b1
    riser [expr {$xs - 3.5}] $tb $b0
    track $b0 [expr {$xs - 3.5}] [expr {$xs - 2.0}]
    riser [expr {$xs + 0.9}] [a_row 1] $b1
    track [a_row 1] [expr {$xs - 1.23}] [expr {$xs + 0.9}]
    track $b1 [expr {$xs - 1.13}] [expr {$xs + 0.9}]
    line $xs [expr {$pad_low + 0.3}] $b1 0.125

    # second inverter, TkB to Tk
    nfet MBN$k [expr {$xr + 6.0}]
    pfet_vdd MBP$k [expr {$xr + 6.0}]
    line [expr {$xr + 6.0}] $n_gate $tb 0.145
    line [expr {$xr + 6.0}] $p_gate $tb 0.145
    leg [expr {$xr + 6.22}] $n_drain 1 [a_row 0]
    leg [expr {$xr + 6.32}] $p_drain 1 [a_row 0]
    track $tb [expr {$xs - 5.23}] [expr {$xr + 6.0}]

    # ladder B switch, Tk to SBk
    nfet MSBN$k [expr {$xr + 2.0}]
    pfet_ref MSBP$k [expr {$xr + 2.0}]
    line [expr {$xr + 2.0}] $n_gate [a_row 0] 0.145
    line [expr {$xr + 2.0}] $s_gate $b0 0.145
    leg [expr {$xr + 2.22}] $n_drain 1 [a_row 1]
    leg [expr {$xr + 2.32}] [expr {$s_drain - 0.3}] 1 $b1
    track [a_row 0] [expr {$xr + 2.0}] [expr {$xr + 6.87}]
    riser [expr {$xr + 4.5}] [a_row 0] $b0
    track $b0 [expr {$xr + 2.0}] [expr {$xr + 4.5}]
    riser [expr {$xr - 0.9}] [a_row 1] $b1
    track [a_row 1] [expr {$xr - 0.9}] [expr {$xr + 2.77}]
    track $b1 [expr {$xr - 0.9}] [expr {$xr + 2.87}]
    line $xr [expr {$pad_low + 0.3}] $b1 0.125
}

# always-on ladder ends: MDA holds STA at VSS, MDB holds STB at REF
set x [expr {$pad(STA) + 1.5}]
nfet MDA $x
rect metal1 [expr {$x - 0.145}] $n_gate [expr {$x + 0.145}] [expr {$vdd_strip + 0.5}]
leg [expr {$x + 0.22}] $n_drain 1 [a_row 1]
riser [expr {$pad(STA) + 0.9}] [a_row 1] $b1
track [a_row 1] [expr {$pad(STA) + 0.9}] [expr {$x + 0.77}]
track $b1 $pad(STA) [expr {$pad(STA) + 0.9}]
line $pad(STA) [expr {$pad_low + 0.3}] $b1 0.125
set x [expr {$pad(STB) - 2.0}]
pfet_ref MDB $x
line $x $s_gate $b0 0.145
leg [expr {$x + 0.32}] [expr {$s_drain - 0.3}] 1 $b1
track $b1 [expr {$x + 0.87}] $pad(STB)
line $pad(STB) [expr {$pad_low + 0.3}] $b1 0.125
riser [expr {$x - 1.5}] 2.5 $b0
track $b0 [expr {$x - 1.5}] $x

# REF on the right edge, and VDD down the right edge to the switch band
via metal1 metal3 185.9 [expr {$ref_strip + 0.3}] 186.2 [expr {$ref_strip + 0.6}]
pin REF metal3 185.8 [expr {$ref_strip - 0.05}] $width [expr {$ref_strip + 0.95}]
via metal1 metal2 183.85 [expr {$vdd_strip + 0.3}] 184.15 [expr {$vdd_strip + 0.6}]

# top band: one well for the aux pair, the tail and the cascode bias
set top_low 171.0
rect nwell 4.0 169.3 184.0 193.0
tap_strip nsd 5.0 169.8 182.0 170.7

# a second well tap above the gate contacts, on local interconnect under the gate lines and joined to
# VDD at its left end, keeps every finger within the latch-up distance of a tap
rect nsd 5.0 191.75 182.0 192.55
rect nsc 5.12 191.87 181.88 192.43
rect locali 5.04 191.79 181.96 192.51
via locali metal1 5.2 191.95 5.8 192.35
rect metal1 4.6 169.95 5.4 192.45
array set level {VDD 172.0 XD 173.5 XT 173.5 PB 175.0 CS 175.0 OUTP 176.5 OUTN 178.0}
set g_pb 192.3
set g_ibias 193.3
set g_vtp 184.2
set g_vtn 185.2

# place a multi-finger pfet with its diffusion from top_low, tie its stripes to their levels and
# return the x of every stripe
proc row_device {name x w l nets} {
    set nf [expr {[llength $nets] - 1}]
    set y [expr {round(($::top_low + $w / 2.0 + 0.18) * 200) / 200.0}]
    device_at $name sky130_fd_pr__pfet_01v8_lvt $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 viagt 100
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
        lappend stripes $sx
        set net [lindex $nets $i]
        if {$net eq "VDD"} {
            rect metal1 [expr {$sx - 0.115}] 170.0 [expr {$sx + 0.115}] [expr {$::top_low + 0.3}]
        }
        drop $sx $::level($net)
    }
    return $stripes
}

# join the gate contacts of fingers first to last and return the bar's height
proc bar {name stripes first last w} {
    set y [expr {$::top_low + $w + 0.205}]
    rect metal1 [expr {[lindex $stripes $first] + 0.165}] $y [expr {[lindex $stripes [expr {$last + 1}]] - 0.165}] [expr {$y + 0.23}]
    return $y
}

# MB, MBC, MT and MTC as A1's devices at a tenth of their width
set stripes [row_device MB 12.0 20 2 {VDD XD VDD XD VDD XD}]
set y [bar MB $stripes 0 4 20]
line 12.0 $y $g_pb
set stripes [row_device MBC 42.0 20 4 {XD PB XD PB XD PB XD PB XD PB XD}]
set y [bar MBC $stripes 0 9 20]
line 42.0 $y $g_ibias
set stripes [row_device MTC 150.0 20 4 {XT CS XT CS XT CS XT CS XT}]
set y [bar MTC $stripes 0 7 20]
line 150.0 $y $g_ibias
set stripes [row_device MT 175.0 20 2 {VDD XT VDD XT VDD}]
set y [bar MT $stripes 0 3 20]
line 175.0 $y $g_pb

# The aux pair interleaves as MAP MAN MAN MAP, two fingers each, about one centre, so A1's
# correction holds under a linear gradient. A dummy finger with its gate, source and drain on CS closes
# each end.
set aux_x 98.5
set stripes [row_device aux $aux_x 11.875 6 {CS CS OUTP CS OUTN CS OUTN CS OUTP CS CS}]
foreach {first last net} {1 2 VTP 7 8 VTP 3 6 VTN} {
    set y [bar aux $stripes $first $last 11.875]
    set x [expr {([lindex $stripes $first] + [lindex $stripes [expr {$last + 1}]]) / 2.0}]
    line $x $y [set g_[string tolower $net]]
}
foreach {i sign} {0 1 10 -1} {
    set x [lindex $stripes $i]
    set near [expr {$x - $sign * 0.115}]
    set far [expr {$x + $sign * 0.8}]
    rect metal1 [expr {min($near, $far)}] [expr {$top_low + 11.875 - 0.3}] [expr {max($near, $far)}] [expr {$top_low + 11.875 + 0.435}]
}

# levels and gate tracks
track $level(VDD) 12.0 184.0
track $level(XD) 6.0 64.0
track $level(XT) 133.0 180.0
track $level(PB) 18.0 64.0
track $level(CS) 66.5 168.0
track $level(OUTP) 66.5 131.0
track $level(OUTN) 66.5 131.0
track $g_pb 8.0 180.0
track $g_ibias 8.0 168.0
track $g_vtp 66.5 131.0
track $g_vtn 66.5 131.0
riser 184.0 [expr {$vdd_strip + 0.45}] [expr {$vdd_bottom + 2.5}] [list [expr {$vdd_strip + 0.45}] $level(VDD) [expr {$vdd_bottom + 2.5}]]
riser 18.5 $level(PB) $g_pb

# aux gates from the channel, VCM and the outputs to the top edge
riser $riser_x(VTP) $row(VTP) $g_vtp
riser $riser_x(VTN) $row(VTN) $g_vtn
riser $riser_x(VCM) $row(VCM) [expr {$height - 0.5}] $row(VCM)
pin VCM metal3 [expr {$riser_x(VCM) - 0.5}] [expr {$height - 1.5}] [expr {$riser_x(VCM) + 0.5}] $height
foreach {net x} {OUTP 85.0 OUTN 103.0} {
    riser $x $level($net) [expr {$height - 0.5}] $level($net)
    pin $net metal3 [expr {$x - 0.5}] [expr {$height - 1.5}] [expr {$x + 0.5}] $height
}

# cascode bias resistors: IBIAS through RC3, RC2 and RC1 to PB
proc across {name x y l} {
    device_at $name sky130_fd_pr__res_high_po_2p85 $x $y l $l guard 0
    select cell $name
    rotate 90
    lassign [box values] left bottom right top
    move e [expr {$x - ($left + $right) / 2.0}]um
    move n [expr {$y - ($bottom + $top) / 2.0}]um
    select clear
}
across RC1 105.0 196.5 143
across RC2 105.0 200.5 143
across RC3 18.5 200.5 18
rect metal1 177.0 196.0 178.0 201.0
rect metal1 29.0 200.0 32.0 201.0
line 32.5 196.5 $g_pb
line 8.5 200.5 $g_ibias
via metal1 metal3 8.2 199.9 8.8 200.4
rect metal3 8.0 199.5 9.0 $height
pin IBIAS metal3 8.0 [expr {$height - 1.5}] 9.0 $height

finish trim_dac
quit -noprompt
