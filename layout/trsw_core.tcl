# trsw_core layout

set out build/layout/trsw_core.gds

load trsw_core -force
snap internal
tech unlock *

source [file join [file dirname [info script]] paint.tcl]

# Leg P is drawn above the centre line and leg N is the same code with y negated.

# Source and drain vias on one strip: via1 on the strip's own stripes and
# via2 in the gaps between them
proc strip_vias {cx nfingers parity y1 y2} {
    global finger
    for {set k $parity} {$k <= $nfingers} {incr k 2} {
        set stripe_x [expr {$cx + ($k - $nfingers/2.0) * $finger}]
        rect metal1 [expr {$stripe_x - 0.16}] $y1 [expr {$stripe_x + 0.16}] $y2
        cut via1 [expr {$stripe_x - 0.13}] [expr {$y1 + 0.1}] [expr {$stripe_x + 0.13}] [expr {$y2 - 0.1}]
        if {$k + 2 <= $nfingers} {
            cut via2 [expr {$stripe_x + 0.33}] [expr {$y1 + 0.15}] [expr {$stripe_x + 2*$finger - 0.33}] [expr {$y2 - 0.15}]
        }
    }
}

# Floor plan in um, leg P above the centre line
set finger 0.79
set nf 75

set dnw_x1 112.0
set dnw_y1 8.0
set tap_gap 0.6
set well_gap 0.6
set pw_half_x [expr {29.955 + $tap_gap + 0.9 + $well_gap}]
set pw_half_y [expr {11.005 + $tap_gap + 0.9 + $well_gap}]
set ring 1.9
set divider 2.0
set dnw_x2 [expr {$dnw_x1 + 2*$ring + 4*$pw_half_x + $divider}]
set dnw_y2 [expr {$dnw_y1 + 2*$ring + 2*$pw_half_y}]
set cy [expr {$dnw_y1 + $ring + $pw_half_y}]
set cx1 [expr {$dnw_x1 + $ring + $pw_half_x}]
set div_x1 [expr {$cx1 + $pw_half_x}]
set div_x2 [expr {$div_x1 + $divider}]
set cx2 [expr {$div_x2 + $pw_half_x}]

set a_bar {108.5 113.5}
set mid_bar [list [expr {$div_x1 - 1.0}] [expr {$div_x2 + 1.0}]]
set b_bar [list [expr {$dnw_x2 - 1.42}] [expr {$dnw_x2 + 3.58}]]
set clna_x [expr {[lindex $b_bar 1] + 3.0}]
set rgsh_x [expr {$clna_x + 108.0}]
set guard_x2 [expr {$rgsh_x + 12.0}]

set ch1 {43.5 45.0}
set row1 55.55
set ch2 {64.3 65.8}
set row2 79.1
set ch3 {91.5 93.0}
set res_bottom 96.0
set top_route {117.2 119.3}
# The BYPASS bus runs between VSD and VGSER, because beside the antenna DC
# blocks it coupled 7 fF to each ANT pin and detuned the input match.
set bus_vsd {160.0 161.2}
set bus_bypass {161.6 162.4}
set bus_vgser {162.8 164.0}
set bus_vss {164.4 165.6}
set bus_vdd33 {166.0 167.2}
set guard_y 169.0
set guard_x1 -32.0
set cant_x 0.0
set cap_y1 8.0
set rdnw_x 104.0
set bypass_at {241.5 98.0}

# MIM outline relative to its cell centre
proc mim_half {w l} { list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}] }
proc mim_top {cx cy w l} {
    lassign [mim_half $w $l] hw hh
    list [expr {$cx - $hw + 0.395}] [expr {$cy - $l/2.0 + 0.195}] [expr {$cx + $hw - 1.855}] [expr {$cy + $l/2.0 - 0.195}]
}

# Series device with its strips, gate straps and P-well tap ring
# Even stripes go to the left bar and odd stripes to the right bar.
proc series_device {name cx cy left_end right_end} {
    global finger nf tap_gap
    device sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w 10 l 0.5 nf $nf m 2 guard 0

    # source and drain strips on metal2 and metal3
    set half [expr {$nf * $finger / 2.0}]
    set strips {}
    foreach copy {1 -1} {
        set outer [list [expr {$cy + $copy*5.745}] [expr {$cy + $copy*10.345}]]
        set inner [list [expr {$cy + $copy*0.745}] [expr {$cy + $copy*5.345}]]
        lappend strips [list 0 {*}$outer] [list 1 {*}$inner]
    }
    foreach s $strips {
        lassign $s parity ya yb
        set y1 [expr {min($ya, $yb)}]
        set y2 [expr {max($ya, $yb)}]
        if {$parity == 0} {
            set x1 $left_end
            set x2 [expr {$cx + $half - 0.3}]
        } else {
            set x1 [expr {$cx - $half + 0.3}]
            set x2 $right_end
        }
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        strip_vias $cx $nf $parity $y1 $y2
    }

    # gate straps and side bars
    set gx [expr {$half + 0.76}]
    foreach {y1 y2} [list [expr {$cy + 10.705}] [expr {$cy + 10.935}] \
                         [expr {$cy - 0.385}] [expr {$cy + 0.385}] \
                         [expr {$cy - 10.935}] [expr {$cy - 10.705}]] {
        rect metal1 [expr {$cx - $gx}] $y1 [expr {$cx + $gx}] $y2
    }
    rect metal1 [expr {$cx - $gx}] [expr {$cy - 10.935}] [expr {$cx - $gx + 0.45}] [expr {$cy + 11.5}]
    rect metal1 [expr {$cx + $gx - 0.45}] [expr {$cy - 10.935}] [expr {$cx + $gx}] [expr {$cy + 10.935}]

    # P-well tap ring
    set tx [expr {$half + 0.285 + $tap_gap + 0.9}]
    set ty [expr {11.005 + $tap_gap + 0.9}]
    tap_ring mvpsubdiff mvpsubdiffcont [expr {$cx - $tx}] [expr {$cy - $ty}] [expr {$cx + $tx}] [expr {$cy + $ty}]
    return [list [expr {$cx - $gx}] [expr {$cy + $ty}]]
}

# Resistor centred at x with its bottom edge at y0, end pads widened for vias
proc resistor {name x y0 len} {
    set cy [expr {$y0 + ($len + 4.56) / 2.0}]
    device sky130_fd_pr__res_high_po_0p35 $name $x $cy w 0.35 l $len guard 0
    set lo [list [expr {$cy - $len/2.0 - 2.05}] [expr {$cy - $len/2.0 - 0.05}]]
    set hi [list [expr {$cy + $len/2.0 + 0.05}] [expr {$cy + $len/2.0 + 2.05}]]
    rect metal1 [expr {$x - 0.3}] [lindex $lo 0] [expr {$x + 0.3}] [lindex $lo 1]
    rect metal1 [expr {$x - 0.3}] [lindex $hi 0] [expr {$x + 0.3}] [lindex $hi 1]
    list $lo $hi
}

# Metal1 riser from a resistor's top pad to its bus, with a via to metal2
proc to_bus {x pad bus} {
    rect metal1 [expr {$x - 0.3}] [lindex $pad 0] [expr {$x + 0.3}] [lindex $bus 1]
    stack [expr {$x - 0.2}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $bus 1] - 0.1}] 1 2
}

# The generator limits a MIM side to 30 um unless its limits are raised.
proc mim {name cx cy w l} {
    device sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $w l $l wmax 200 lmax 200
}

proc leg {suffix} {
    global sy dnw_x1 dnw_y1 dnw_x2 dnw_y2 cy cx1 cx2 div_x1 div_x2 ring
    global a_bar mid_bar b_bar ch1 ch2 ch3 row1 row2 res_bottom top_route finger
    global bus_vsd bus_vgser bus_vss bus_vdd33 bus_bypass bypass_at cant_x clna_x cap_y1 rdnw_x

    # deep n-well, n-well ring and divider
    rect dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
    set n1 [expr {$dnw_x1 - 0.5}]
    set n2 [expr {$dnw_x2 + 0.5}]
    set m1 [expr {$dnw_y1 - 0.5}]
    set m2 [expr {$dnw_y2 + 0.5}]
    set in [expr {$ring + 0.5}]
    rect nwell $n1 $m1 $n2 [expr {$m1 + $in}]
    rect nwell $n1 [expr {$m2 - $in}] $n2 $m2
    rect nwell $n1 $m1 [expr {$n1 + $in}] $m2
    rect nwell [expr {$n2 - $in}] $m1 $n2 $m2
    rect nwell $div_x1 $m1 $div_x2 $m2
    tap_ring mvnsubdiff mvnsubdiffcont [expr {$dnw_x1 + 0.6}] [expr {$dnw_y1 + 0.6}] [expr {$dnw_x2 - 0.6}] [expr {$dnw_y2 - 0.6}]
    set dx [expr {($div_x1 + $div_x2) / 2.0}]
    tap_bar mvnsubdiff mvnsubdiffcont [expr {$dx - 0.45}] [expr {$dnw_y1 + 0.6}] [expr {$dx + 0.45}] [expr {$dnw_y2 - 0.6}]
    label_on DNW_$suffix metal1 [expr {$dnw_x1 + 20}] [expr {$dnw_y2 - 1.4}] [expr {$dnw_x1 + 22}] [expr {$dnw_y2 - 0.8}]

    # series devices
    set g1 [series_device M1_$suffix $cx1 $cy [lindex $a_bar 0] [lindex $mid_bar 1]]
    set g2 [series_device M2_$suffix $cx2 $cy [lindex $mid_bar 0] [lindex $b_bar 1]]
    set pw1_top [lindex $g1 1]
    set pw2_top [lindex $g2 1]
    label_on PW1_$suffix metal1 [expr {$cx1 - 5}] [expr {$pw1_top - 0.8}] [expr {$cx1 + 5}] [expr {$pw1_top - 0.1}]
    label_on PW2_$suffix metal1 [expr {$cx2 - 5}] [expr {$pw2_top - 0.8}] [expr {$cx2 + 5}] [expr {$pw2_top - 0.1}]

    # risers on metal2: gates from the left gate bar, wells from the tap ring
    set g1x [expr {[lindex $g1 0] + 0.225}]
    set g2x [expr {[lindex $g2 0] + 0.225}]
    set w1x [expr {$cx1 - 27.0}]
    set w2x [expr {$cx2 - 27.0}]
    set riser_top [expr {$res_bottom + 1.2}]
    foreach x [list $g1x $g2x] {
        stack [expr {$x - 0.2}] [expr {$cy + 10.95}] [expr {$x + 0.2}] [expr {$cy + 11.4}] 1 2
        rect metal2 [expr {$x - 0.4}] [expr {$cy + 10.95}] [expr {$x + 0.4}] $riser_top
    }
    label_on G1_$suffix metal2 [expr {$g1x - 0.3}] [expr {$cy + 20}] [expr {$g1x + 0.3}] [expr {$cy + 21}]
    label_on G2_$suffix metal2 [expr {$g2x - 0.3}] [expr {$cy + 20}] [expr {$g2x + 0.3}] [expr {$cy + 21}]
    foreach {x top} [list $w1x $pw1_top $w2x $pw2_top] {
        stack [expr {$x - 0.3}] [expr {$top - 0.7}] [expr {$x + 0.3}] [expr {$top - 0.2}] 1 2
        rect metal2 [expr {$x - 0.4}] [expr {$top - 0.8}] [expr {$x + 0.4}] $riser_top
    }

    # A, MID and B bars on metal2 and metal3 over the devices, metal3 above
    set bar_y1 [expr {$cy - 10.6}]
    set bar_y2 [expr {$cy + 10.6}]
    foreach bar [list $a_bar $mid_bar $b_bar] {
        lassign $bar x1 x2
        rect metal2 $x1 $bar_y1 $x2 $bar_y2
        rect metal3 $x1 $bar_y1 $x2 $bar_y2
        cut via2 [expr {$x1 + 0.15}] [expr {$bar_y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$bar_y2 - 0.15}]
    }
    foreach {net bar} [list A $a_bar MID $mid_bar B $b_bar] {
        lassign $bar x1 x2
        label_on ${net}_$suffix metal2 [expr {$x1 + 1}] [expr {$cy - 1}] [expr {$x2 - 1}] [expr {$cy + 1}]
    }
    rect metal3 [lindex $a_bar 0] $bar_y2 [lindex $a_bar 1] [expr {$res_bottom + 2.6}]
    rect metal3 [lindex $mid_bar 0] $bar_y2 [lindex $mid_bar 1] [lindex $top_route 1]
    rect metal3 [lindex $b_bar 0] $bar_y2 [expr {[lindex $b_bar 1] + 0.5}] [expr {$res_bottom + 2.6}]

    # DC blocks: antenna side flipped so that its bottom-plate strap faces away
    set cap_cy [expr {$cap_y1 + 75.2}]
    set cant_cx [expr {$cant_x + 50.93}]
    set clna_cx [expr {$clna_x + 50.93}]
    mim CANT_$suffix $cant_cx $cap_cy 100 150
    select cell CANT_$suffix
    sideways
    select clear
    mim CLNA_$suffix $clna_cx $cap_cy 100 150
    label_on ANT_$suffix metal3 [expr {$cant_x + 2}] [expr {$cap_cy - 2}] [expr {$cant_x + 6}] [expr {$cap_cy + 2}]

    # DC block top plates to the A and B bars on metal4
    set ya [expr {$cy - 10.0}]
    set yb [expr {$cy + 10.0}]
    rect metal4 [expr {$cant_x + 100.0}] $ya [lindex $a_bar 1] $yb
    cut via3 [expr {[lindex $a_bar 0] + 0.3}] [expr {$ya + 0.3}] [expr {[lindex $a_bar 1] - 0.3}] [expr {$yb - 0.3}]
    rect metal4 [lindex $b_bar 0] $ya [expr {$clna_x + 2.0}] $yb
    cut via3 [expr {[lindex $b_bar 0] + 0.3}] [expr {$ya + 0.3}] [expr {[lindex $b_bar 1] - 0.3}] [expr {$yb - 0.3}]

    # gate and division MIMs in row 1, bottom plates merged into their bars
    set g 15.7
    set cgd1 [expr {[lindex $a_bar 1] + 0.5 + 8.78}]
    set cds1 [expr {$cgd1 + 8.78 + 1.0 + 4.43}]
    set cgs1 [expr {[lindex $mid_bar 0] - 0.64 - 8.78}]
    set cgd2 [expr {[lindex $mid_bar 1] + 0.5 + 8.78}]
    set cgs2 [expr {[lindex $b_bar 0] - 0.5 - 8.78}]
    mim CGD1_$suffix $cgd1 $row1 $g $g
    mim CDS1_$suffix $cds1 $row1 7 7
    mim CGS1_$suffix $cgs1 $row1 $g $g
    mim CGD2_$suffix $cgd2 $row1 $g $g
    mim CGS2_$suffix $cgs2 $row1 $g $g
    set r1y1 [expr {$row1 - 8.05}]
    set r1y2 [expr {$row1 + 8.05}]
    rect metal3 [lindex $a_bar 0] $r1y1 [expr {$cds1 + 4.43}] $r1y2
    rect metal3 [expr {$cgs1 - 8.78}] $r1y1 [expr {$cgd2 + 8.78}] $r1y2
    rect metal3 [expr {$cgs2 - 8.78}] $r1y1 [lindex $b_bar 1] $r1y2

    # well MIMs in row 2
    set w 22.2
    set cwd1 [expr {[lindex $a_bar 1] + 0.5 + 12.03}]
    set cws1 [expr {[lindex $mid_bar 0] - 0.64 - 12.03}]
    set cwd2 [expr {[lindex $mid_bar 1] + 0.5 + 12.03}]
    set cws2 [expr {[lindex $b_bar 0] - 0.5 - 12.03}]
    mim CWD1_$suffix $cwd1 $row2 $w $w
    mim CWS1_$suffix $cws1 $row2 $w $w
    mim CWD2_$suffix $cwd2 $row2 $w $w
    mim CWS2_$suffix $cws2 $row2 $w $w
    set r2y1 [expr {$row2 - 11.3}]
    set r2y2 [expr {$row2 + 11.3}]
    rect metal3 [lindex $a_bar 0] $r2y1 [expr {$cwd1 + 12.03}] $r2y2
    rect metal3 [expr {$cws1 - 12.03}] $r2y1 [expr {$cwd2 + 12.03}] $r2y2
    rect metal3 [expr {$cws2 - 12.03}] $r2y1 [lindex $b_bar 1] $r2y2

    # gate MIM top plates down to channel 1, which meets the gate risers
    foreach {net caps x} [list G1 [list $cgd1 $cgs1] $g1x G2 [list $cgd2 $cgs2] $g2x] {
        set xs {}
        foreach c $caps {
            lassign [mim_top $c $row1 $g $g] x1 y1 x2 y2
            rect metal4 [expr {$x1 + 2}] [lindex $ch1 0] [expr {$x1 + 6}] [expr {$y1 + 1}]
            lappend xs [expr {$x1 + 2}] [expr {$x1 + 6}]
        }
        lappend xs [expr {$x - 0.4}] [expr {$x + 0.4}]
        rect metal4 [tcl::mathfunc::min {*}$xs] [lindex $ch1 0] [tcl::mathfunc::max {*}$xs] [lindex $ch1 1]
        stack [expr {$x - 0.25}] [expr {[lindex $ch1 0] + 0.2}] [expr {$x + 0.25}] [expr {[lindex $ch1 1] - 0.2}] 2 4
    }

    # division MIM top plate up to channel 2 and onto the MID bar
    lassign [mim_top $cds1 $row1 7 7] x1 y1 x2 y2
    rect metal4 [expr {$x1 + 1}] [expr {$y2 - 1}] [expr {$x1 + 4}] [lindex $ch2 1]
    rect metal4 [expr {$x1 + 1}] [lindex $ch2 0] [lindex $mid_bar 1] [lindex $ch2 1]
    cut via3 [expr {[lindex $mid_bar 0] + 0.3}] [expr {[lindex $ch2 0] + 0.2}] [expr {[lindex $mid_bar 1] - 0.3}] [expr {[lindex $ch2 1] - 0.2}]

    # well MIM top plates up to channel 3, which meets the well risers
    foreach {net caps x} [list PW1 [list $cwd1 $cws1] $w1x PW2 [list $cwd2 $cws2] $w2x] {
        set xs {}
        foreach c $caps {
            lassign [mim_top $c $row2 $w $w] x1 y1 x2 y2
            rect metal4 [expr {$x1 + 6}] [expr {$y2 - 1}] [expr {$x1 + 12}] [lindex $ch3 1]
            lappend xs [expr {$x1 + 6}] [expr {$x1 + 12}]
        }
        lappend xs [expr {$x - 0.4}] [expr {$x + 0.4}]
        rect metal4 [tcl::mathfunc::min {*}$xs] [lindex $ch3 0] [tcl::mathfunc::max {*}$xs] [lindex $ch3 1]
        stack [expr {$x - 0.25}] [expr {[lindex $ch3 0] + 0.2}] [expr {$x + 0.25}] [expr {[lindex $ch3 1] - 0.2}] 2 4
    }

    # resistor row
    set ax1 [expr {[lindex $a_bar 0] + 0.5}]
    set ax2 [expr {[lindex $a_bar 1] - 1.0}]
    set bx1 [expr {[lindex $b_bar 0] + 0.5}]
    set bx2 [expr {[lindex $b_bar 1]}]
    lassign [resistor RSDA_$suffix $ax1 $res_bottom 9] sda_lo sda_hi
    lassign [resistor RDS1_$suffix $ax2 $res_bottom 19] ds1_lo ds1_hi
    lassign [resistor RG1_$suffix $g1x $res_bottom 19] g1_lo g1_hi
    lassign [resistor RW1_$suffix $w1x $res_bottom 19] w1_lo w1_hi
    lassign [resistor RG2_$suffix $g2x $res_bottom 19] g2_lo g2_hi
    lassign [resistor RW2_$suffix $w2x $res_bottom 19] w2_lo w2_hi
    lassign [resistor RSDB_$suffix $bx1 $res_bottom 9] sdb_lo sdb_hi
    lassign [resistor RDS2_$suffix $bx2 $res_bottom 19] ds2_lo ds2_hi

    # bottom pads: A and B from their metal3 bars, gates and wells from their risers
    foreach {x pad} [list $ax1 $sda_lo $ax2 $ds1_lo $bx1 $sdb_lo $bx2 $ds2_lo] {
        stack [expr {$x - 0.2}] [expr {[lindex $pad 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $pad 1] - 0.1}] 1 3
    }
    foreach {x pad} [list $g1x $g1_lo $w1x $w1_lo $g2x $g2_lo $w2x $w2_lo] {
        stack [expr {$x - 0.2}] [expr {[lindex $pad 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $pad 1] - 0.1}] 1 2
    }

    # MID route along the top of the row to both drain-source resistors
    rect metal3 [expr {$ax2 - 0.5}] [lindex $top_route 0] [expr {$bx2 + 0.5}] [lindex $top_route 1]
    foreach {x pad} [list $ax2 $ds1_hi $bx2 $ds2_hi] {
        stack [expr {$x - 0.2}] [expr {[lindex $pad 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $pad 1] - 0.1}] 1 3
    }

    # top pads to the buses
    foreach {x pad bus} [list $ax1 $sda_hi $bus_vsd $bx1 $sdb_hi $bus_vsd \
                             $g1x $g1_hi $bus_vgser $g2x $g2_hi $bus_vgser \
                             $w1x $w1_hi $bus_vss $w2x $w2_hi $bus_vss] {
        to_bus $x $pad $bus
    }

    # LNA-side bypass across RSDB, kept small because its capacitance on B
    # detunes the input match
    lassign $bypass_at bx by
    device sky130_fd_pr__nfet_g5v0d10v5 MBYP_$suffix $bx $by w 2.5 l 0.5 nf 2 m 1 guard 0

    # drain on the middle stripe, over to the bottom pad of RSDB
    rect metal1 [expr {$bx - 0.16}] [expr {$by - 1.2}] [expr {$bx + 0.16}] [expr {$by - 0.2}]
    cut via1 [expr {$bx - 0.13}] [expr {$by - 1.1}] [expr {$bx + 0.13}] [expr {$by - 0.3}]
    rect metal2 [expr {$bx - 0.3}] [expr {$by - 1.3}] [expr {$bx1 + 0.3}] [expr {$by - 0.2}]

    # source on the outer stripes, up and over to the top pad of RSDB
    foreach source_x [list [expr {$bx - $finger}] [expr {$bx + $finger}]] {
        rect metal1 [expr {$source_x - 0.16}] [expr {$by + 0.2}] [expr {$source_x + 0.16}] [expr {$by + 1.2}]
        cut via1 [expr {$source_x - 0.13}] [expr {$by + 0.3}] [expr {$source_x + 0.13}] [expr {$by + 1.1}]
    }
    rect metal2 [expr {$bx - 1.0}] [expr {$by + 0.2}] [expr {$bx + 1.0}] [expr {$by + 1.3}]
    rect metal2 [expr {$bx + 0.4}] [expr {$by + 0.2}] [expr {$bx + 1.0}] [lindex $sdb_hi 1]
    rect metal2 [expr {$bx + 0.4}] [lindex $sdb_hi 0] [expr {$bx1 + 0.3}] [lindex $sdb_hi 1]
    stack [expr {$bx1 - 0.2}] [expr {[lindex $sdb_hi 0] + 0.1}] [expr {$bx1 + 0.2}] [expr {[lindex $sdb_hi 1] - 0.1}] 1 2

    # gate straps and riser to the BYPASS bus
    foreach {y1 y2} [list [expr {$by + 1.41}] [expr {$by + 1.64}] [expr {$by - 1.64}] [expr {$by - 1.41}]] {
        rect metal1 [expr {$bx - 1.75}] $y1 [expr {$bx + 0.625}] $y2
    }
    to_bus [expr {$bx - 1.45}] [list [expr {$by - 1.64}] [expr {$by + 1.64}]] $bus_bypass

    # substrate tap beside the bypass, up to the VSS bus
    tap_bar psubdiff psubdiffcont [expr {$bx - 2.835}] [expr {$by - 2.0}] [expr {$bx - 1.935}] [expr {$by + 2.0}]
    to_bus [expr {$bx - 2.385}] [list [expr {$by + 1.0}] [expr {$by + 1.9}]] $bus_vss

    # deep n-well feed: bottom pad to the ring, top pad to VDD33
    lassign [resistor RDNW_$suffix $rdnw_x [expr {$dnw_y1 + 1.0}] 100] dnw_lo dnw_hi
    rect metal1 [expr {$rdnw_x - 0.3}] [lindex $dnw_lo 0] [expr {$dnw_x1 + 1.4}] [lindex $dnw_lo 1]
    to_bus $rdnw_x $dnw_hi $bus_vdd33
}

# Both legs
foreach {suffix sign} {P 1 N -1} {
    set sy $sign
    leg $suffix
}
set sy 1

# Global buses joined on metal3 along the left side
set vx 0
foreach {net bus} [list VSD $bus_vsd VGSER $bus_vgser VSS $bus_vss VDD33 $bus_vdd33 BYPASS $bus_bypass] {
    set x1 [expr {-28.0 + 3.0 * $vx}]
    set x2 [expr {$x1 + 2.0}]
    set top [lindex $bus 1]
    rect metal3 $x1 [expr {-$top}] $x2 $top
    foreach sign {1 -1} {
        set sy $sign
        rect metal2 $x1 [lindex $bus 0] [expr {[lindex $b_bar 1] + 2.0}] [lindex $bus 1]
        stack [expr {$x1 + 0.2}] [expr {[lindex $bus 0] + 0.2}] [expr {$x2 - 0.2}] [expr {[lindex $bus 1] - 0.2}] 2 3
    }
    set sy 1
    label_on $net metal3 $x1 -1.0 $x2 1.0
    incr vx
}

# Shunt device under the LNA-side DC blocks
set shx [expr {$clna_x + 50.93}]
set shnf 50
device sky130_fd_pr__nfet_g5v0d10v5 MSH $shx 0 w 10 l 0.5 nf $shnf m 1 guard 0
set shhalf [expr {$shnf * $finger / 2.0}]
foreach {parity y1 y2} {0 0.2 4.8 1 -4.8 -0.2} {
    rect metal2 [expr {$shx - $shhalf - 0.1}] $y1 [expr {$shx + $shhalf + 0.1}] $y2
    strip_vias $shx $shnf $parity $y1 $y2
}
foreach sign {1 -1} {
    set sy $sign
    rect metal3 [expr {$shx - $shhalf}] 0.2 [expr {$shx + $shhalf}] [expr {$cap_y1 + 2.0}]
}
set sy 1
label_on LNA_P metal3 [expr {$shx - 2}] 5.5 [expr {$shx + 2}] 7.5
label_on LNA_N metal3 [expr {$shx - 2}] -7.5 [expr {$shx + 2}] -5.5

# shunt gate straps, right bar and exit to its resistor
set sgx [expr {$shhalf + 0.96}]
foreach {y1 y2} {5.16 5.39 -5.39 -5.16} {
    rect metal1 [expr {$shx - $sgx}] $y1 [expr {$shx + $sgx}] $y2
}
rect metal1 [expr {$shx + $sgx - 0.45}] -5.39 [expr {$shx + $sgx}] 5.39
stack [expr {$shx + $sgx - 0.4}] -0.25 [expr {$shx + $sgx - 0.05}] 0.25 1 2
rect metal2 [expr {$shx + $sgx - 0.5}] -0.4 [expr {$rgsh_x + 0.4}] 0.4
label_on GSH metal2 [expr {$shx + $sgx + 2}] -0.3 [expr {$shx + $sgx + 3}] 0.3
lassign [resistor RGSH $rgsh_x -11.78 19] gsh_lo gsh_hi
rect metal2 [expr {$rgsh_x - 0.4}] [lindex $gsh_lo 0] [expr {$rgsh_x + 0.4}] 0.4
stack [expr {$rgsh_x - 0.2}] [expr {[lindex $gsh_lo 0] + 0.1}] [expr {$rgsh_x + 0.2}] [expr {[lindex $gsh_lo 1] - 0.1}] 1 2
label_on VGSH metal1 [expr {$rgsh_x - 0.3}] [lindex $gsh_hi 0] [expr {$rgsh_x + 0.3}] [lindex $gsh_hi 1]

# shunt body ring on VSS, tied to the guard ring
set stx [expr {$shhalf + 0.285 + 1.0 + 0.9}]
set sty [expr {5.46 + 1.0 + 0.9}]
tap_ring psubdiff psubdiffcont [expr {$shx - $stx}] -$sty [expr {$shx + $stx}] $sty
rect metal1 [expr {$shx + $stx - 0.5}] -2.5 [expr {$guard_x2 - 0.5}] -1.5

# VSS strip between the legs, tied to the guard ring
tap_bar psubdiff psubdiffcont $dnw_x1 -0.45 $dnw_x2 0.45
rect metal1 [expr {$guard_x1 + 0.5}] -0.35 [expr {$dnw_x1 + 0.5}] 0.35

# Substrate guard ring on VSS, joined to the VSS bus
tap_ring psubdiff psubdiffcont $guard_x1 -$guard_y $guard_x2 $guard_y
foreach sign {1 -1} {
    set sy $sign
    rect metal1 -21.6 [lindex $bus_vss 0] -20.4 [expr {$guard_y - 0.2}]
    stack -21.4 [expr {[lindex $bus_vss 0] + 0.2}] -20.6 [expr {[lindex $bus_vss 1] - 0.2}] 1 2
}
set sy 1

paint_cuts

# Write the GDS, ports in the schematic's order
write_cell $out {ANT_P ANT_N LNA_P LNA_N VGSER VSD VGSH VDD33 VSS PW1_P PW2_P PW1_N PW2_N DNW_P DNW_N BYPASS}
quit -noprompt
