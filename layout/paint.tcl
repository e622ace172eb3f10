# Painting primitives for the drawn blocks

# Coordinates are in um. A block draws one half and mirrors it by setting sx
# (x negated) or sy (y negated) to -1 around the code for the other half.
set sx 1
set sy 1
set contacts {}
set metal_names {locali metal1 metal2 metal3 metal4 metal5}
set via_names {mcon via1 via2 via3 via4}

proc grid {v} { expr {round($v * 200.0)} }

proc area {x1 y1 x2 y2} {
    global sx sy
    set xa [expr {$sx * $x1}]
    set xb [expr {$sx * $x2}]
    set ya [expr {$sy * $y1}]
    set yb [expr {$sy * $y2}]
    set xl [grid [expr {min($xa, $xb)}]]
    set xh [grid [expr {max($xa, $xb)}]]
    set yl [grid [expr {min($ya, $yb)}]]
    set yh [grid [expr {max($ya, $yb)}]]
    box $xl $yl $xh $yh
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts are painted last, because later metal paint would replace them
proc cut {layer x1 y1 x2 y2} {
    global sx sy contacts
    lappend contacts [list $layer [expr {$sx * $x1}] [expr {$sy * $y1}] [expr {$sx * $x2}] [expr {$sy * $y2}]]
}

proc paint_cuts {} {
    global sx sy contacts
    set keep [list $sx $sy]
    set sx 1
    set sy 1
    foreach c $contacts {
        lassign $c layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
    lassign $keep sx sy
}

proc label_on {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Via stack between two metals over one area, metals 0.1 um wider than the cuts
# Successive vias alternate between the two halves of the area, because
# overlapping via1 and via2 areas come out of Magic as merged, illegal cuts.
proc stack {x1 y1 x2 y2 lo hi} {
    global metal_names via_names
    for {set m $lo} {$m <= $hi} {incr m} {
        rect [lindex $metal_names $m] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    if {$hi - $lo == 1} {
        cut [lindex $via_names $lo] $x1 $y1 $x2 $y2
        return
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set xm [expr {($x1 + $x2) / 2.0}]
        set halves [list [list $x1 $y1 [expr {$xm - 0.05}] $y2] [list [expr {$xm + 0.05}] $y1 $x2 $y2]]
    } else {
        set ym [expr {($y1 + $y2) / 2.0}]
        set halves [list [list $x1 $y1 $x2 [expr {$ym - 0.05}]] [list $x1 [expr {$ym + 0.05}] $x2 $y2]]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        cut [lindex $via_names $m] {*}[lindex $halves [expr {($m - $lo) % 2}]]
    }
}

# Tap bar with contacts on li alone, and with li and metal1
proc tap_bar_li {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    cut $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc tap_bar {diff contact x1 y1 x2 y2} {
    tap_bar_li $diff $contact $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    cut mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Tap ring of 0.9 um bars inside the given outline
proc tap_ring {diff contact x1 y1 x2 y2} {
    tap_bar $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.9}]
    tap_bar $diff $contact $x1 [expr {$y2 - 0.9}] $x2 $y2
    tap_bar $diff $contact $x1 $y1 [expr {$x1 + 0.9}] $y2
    tap_bar $diff $contact [expr {$x2 - 0.9}] $y1 $x2 $y2
}

# Device from the kit's generator, centred on (cx, cy)
# An optional "-turn angle" ahead of the generator's parameters turns it
# clockwise. A device on a mirrored side is flipped to match.
proc device {gen name cx cy args} {
    global sx sy
    set turn 0
    if {[lindex $args 0] eq "-turn"} {
        set turn [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$turn != 0} {
        clockwise $turn
    }
    if {$sx < 0} {
        sideways
    }
    if {$sy < 0} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid [expr {$sx * $cx}]] - ($x2 - $x1) / 2}] [expr {[grid [expr {$sy * $cy}]] - ($y2 - $y1) / 2}]
    select clear
}

# Ports in the schematic's order, then the GDS
proc write_cell {out ports} {
    set index 1
    foreach port $ports {
        select clear
        findlabel $port
        port make $index
        incr index
    }
    select top cell
    file mkdir [file dirname $out]
    gds write $out
    puts "wrote $out"
}
