# sicflicker layout procedures

units microns
snap internal

# Every coordinate below is in um.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a port of the top cell, drawn and labelled on its own layer
# Name the layer in the label's justification form: with a font, Magic puts the label on the
# topmost metal under it, which is another net where a strap crosses the pin.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place a kit PCell and return its centre; the generator puts the device's fixed box with its lower-left
# corner at x y and draws the device about its own origin
proc device {name kind x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$kind $name {*}$args
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {$x - [lindex $fixed 0]}] [expr {$y - [lindex $fixed 1]}]]
}

# contacts between two routing layers over one rectangle, with the layers between
set ::stack {locali metal1 metal2 metal3 metal4 metal5}
set ::cut {locali viali metal1 via1 metal2 via2 metal3 via3 metal4 via4}
proc via {from to x1 y1 x2 y2} {
    set low [lsearch $::stack $from]
    set high [lsearch $::stack $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "via: no stack from $from to $to"
    }
    # each layer overhangs the cuts by 0.1 um on every side, for the enclosure rules
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $::stack $level] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set layer [lindex $::stack $level]
        rect [dict get $::cut $layer] $x1 $y1 $x2 $y2
    }
}

# a straight wire of one width from point to point, horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# write the cell and its generated devices, and its GDS
proc finish {cell} {
    catch {cellname delete (UNNAMED)}
    select top cell
    writeall force
    gds write $cell.gds
}

# place a kit PCell with its own origin at x y; the generator keeps no fixed box for a device without a
# guard ring, so the instance is placed again by its origin
proc device_at {name kind x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# a substrate or well tap strip (psd or nsd) with its contacts up to metal1
proc tap_strip {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect [string map {sd sc} $kind] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    via locali metal1 [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# read a drawn cell's box and its port rectangles from its own labels
proc cell_ports {cell names} {
    load $cell
    select top cell
    expand
    set ports [dict create box [box values]]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no port $name"
        }
        dict set ports $name [box values]
    }
    return $ports
}

# label an inner net on its own layer for the benches' probes, without a port
proc name_net {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
