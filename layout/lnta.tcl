# lnta layout

set out build/layout/lnta.gds

load lnta -force
snap internal
tech unlock *

source [file join [file dirname [info script]] paint.tcl]

# Half P is drawn with x as given and half N is the same code with x negated.

# Floor plan in um, centre line at x = 0, half P drawn
# Each row holds 28 units in the order A A B B ..., A for half P, which is
# its own mirror image with A and B exchanged, and a dummy at either end.
set pitch 1.7
set centre_gap 1.6
set columns 28
proc column_x {c} {
    global pitch centre_gap columns
    set half [expr {($columns - 1) / 2.0}]
    set side [expr {$c < $columns / 2 ? -1 : 1}]
    expr {($c - $half) * $pitch + $side * $centre_gap / 2.0}
}
set p_columns {}
for {set c 0} {$c < $columns} {incr c} {
    if {$c % 4 < 2} { lappend p_columns $c }
}

set yc 0.0
set yk 4.6

# Track pairs below, between and above the rows: half P takes the first track
# left of the centre line and the second track right of it, half N the reverse.
# The pairs are spaced apart to keep P-to-N coupling low, and the output pair
# runs on metal4 with nothing else above the cascode row.
set lna_tracks {{-2.2 -1.7} {-3.2 -2.7}}
set gate_tracks {{-5.2 -4.7} {-4.2 -3.7}}
set drain_tracks {{1.1 1.6} {2.0 2.5}}
set vbcas_track {2.9 3.4}
set out_tracks [list [list [expr {$yk + 1.8}] [expr {$yk + 2.4}]] [list [expr {$yk + 4.2}] [expr {$yk + 4.8}]]]
set track_end 24.4

# Cross-coupling MIMs and load resistors, sizes as in the schematic
set mim_side 28
set load_length 6

# The generator's bottom plate is 1.86 um wider than the MIM and 0.4 um
# taller, and its top plate contact runs from 0.535 um left of the MIM's
# left edge to 0.925 um short of its right edge.
set mim_top -5.6
set mim_cx [expr {0.8 + $mim_side / 2.0 + 0.93}]
set mim_cy [expr {$mim_top - $mim_side / 2.0 - 0.2}]
set mim_bottom_x [expr {-$mim_cx - $mim_side / 2.0 - 0.93}]
set mim_top_x [expr {-$mim_cx + $mim_side / 2.0 - 0.925}]
set vbcg_bus {-35.7 -35.1}
set rg_x 31.8
set rload_x 2.2
set rload_y [expr {[lindex $out_tracks 1 1] + 0.55 + $load_length / 2.0 + 2.05}]
set side_bar {26.5 27.4}
set ring_x 34.0
set ring_y [list -37.7 [expr {$rload_y + $load_length / 2.0 + 4.0}]]

proc track_of {pair x} {
    lindex $pair [expr {$x < 0 ? 0 : 1}]
}

# Source and drain straps over one unit: the outer stripes joined on metal2
# at the bottom, the middle stripe on a metal2 pad with a via to metal3 above
proc unit_straps {x y} {
    foreach s {-0.48 0.48} {
        rect metal1 [expr {$x + $s - 0.16}] [expr {$y - 0.95}] [expr {$x + $s + 0.16}] [expr {$y - 0.4}]
        cut via1 [expr {$x + $s - 0.13}] [expr {$y - 0.85}] [expr {$x + $s + 0.13}] [expr {$y - 0.5}]
    }
    rect metal2 [expr {$x - 0.64}] [expr {$y - 0.95}] [expr {$x + 0.64}] [expr {$y - 0.4}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.35}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.95}]
    cut via2 [expr {$x - 0.16}] [expr {$y + 0.5}] [expr {$x + 0.16}] [expr {$y + 0.82}]
    rect metal3 [expr {$x - 0.25}] [expr {$y + 0.4}] [expr {$x + 0.25}] [expr {$y + 0.95}]
}

# Straps over one cascode unit: the outer stripes joined as in unit_straps,
# and the middle stripe taken off at its top end with a narrow metal2 pad that
# keeps the output clear of the outer stripes and their bar
proc cascode_straps {x y} {
    foreach s {-0.48 0.48} {
        rect metal1 [expr {$x + $s - 0.16}] [expr {$y - 0.95}] [expr {$x + $s + 0.16}] [expr {$y - 0.4}]
        cut via1 [expr {$x + $s - 0.13}] [expr {$y - 0.85}] [expr {$x + $s + 0.13}] [expr {$y - 0.5}]
    }
    rect metal2 [expr {$x - 0.64}] [expr {$y - 0.95}] [expr {$x + 0.64}] [expr {$y - 0.4}]
    rect metal1 [expr {$x - 0.16}] [expr {$y + 0.55}] [expr {$x + 0.16}] [expr {$y + 0.92}]
    cut via1 [expr {$x - 0.13}] [expr {$y + 0.61}] [expr {$x + 0.13}] [expr {$y + 0.87}]
    rect metal2 [expr {$x - 0.185}] [expr {$y + 0.525}] [expr {$x + 0.185}] [expr {$y + 0.95}]
}

# Via1 from a metal1 riser onto a metal2 track
proc riser_via {x1 x2 track} {
    lassign $track y1 y2
    cut via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.1}] [expr {$x2 - 0.03}] [expr {$y2 - 0.1}]
}

# One column of half P: common-gate unit below, cascode unit above
# The generator's w is one finger's width, and at L = 0.15 it puts the two
# fingers' gate contacts on opposite sides, so a poly bar joins the fingers.
proc column {c suffix} {
    global yc yk lna_tracks gate_tracks out_tracks vbcas_track drain_tracks
    set x [column_x $c]
    device sky130_fd_pr__nfet_01v8 CG${suffix}_$c $x $yc w 2 l 0.15 nf 2 m 1 guard 0
    device sky130_fd_pr__nfet_01v8 CAS${suffix}_$c $x $yk w 2 l 0.15 nf 2 m 1 guard 0

    # common gate: fingers joined by poly under the row, gate down to its track
    rect poly [expr {$x - 0.405}] [expr {$yc - 1.44}] [expr {$x + 0.315}] [expr {$yc - 1.11}]
    unit_straps $x $yc
    set gate [track_of $gate_tracks $x]
    rect metal1 [expr {$x - 0.4}] [lindex $gate 0] [expr {$x - 0.08}] [expr {$yc - 1.16}]
    riser_via [expr {$x - 0.4}] [expr {$x - 0.08}] $gate

    # sources from the right stripe down to the metal3 input track
    set lna [track_of $lna_tracks $x]
    lassign $lna y1 y2
    rect metal1 [expr {$x + 0.32}] $y1 [expr {$x + 0.64}] [expr {$yc - 0.4}]
    rect metal2 [expr {$x + 0.29}] $y1 [expr {$x + 0.67}] [expr {$y2 + 0.4}]
    cut via1 [expr {$x + 0.35}] [expr {$y2 + 0.05}] [expr {$x + 0.61}] [expr {$y2 + 0.31}]
    cut via2 [expr {$x + 0.34}] [expr {$y1 + 0.1}] [expr {$x + 0.62}] [expr {$y2 - 0.1}]

    # drain up on metal3 to the cascode sources, with a via onto the drain track
    rect metal3 [expr {$x - 0.25}] [expr {$yc + 0.4}] [expr {$x + 0.25}] [expr {$yk - 0.4}]
    cut via2 [expr {$x - 0.16}] [expr {$yk - 0.84}] [expr {$x + 0.16}] [expr {$yk - 0.52}]
    set drain [track_of $drain_tracks $x]
    cut via2 [expr {$x - 0.16}] [expr {[lindex $drain 0] + 0.1}] [expr {$x + 0.16}] [expr {[lindex $drain 1] - 0.1}]

    # unused gate contacts, widened to the metal1 minimum area
    rect metal1 [expr {$x + 0.08}] [expr {$yc + 1.16}] [expr {$x + 0.4}] [expr {$yc + 1.46}]
    rect metal1 [expr {$x + 0.08}] [expr {$yk + 1.16}] [expr {$x + 0.4}] [expr {$yk + 1.46}]

    # cascode: fingers joined by poly under the row, gate down to VB_CAS
    rect poly [expr {$x - 0.405}] [expr {$yk - 1.44}] [expr {$x + 0.315}] [expr {$yk - 1.11}]
    cascode_straps $x $yk
    rect metal1 [expr {$x - 0.4}] [lindex $vbcas_track 0] [expr {$x - 0.08}] [expr {$yk - 1.16}]
    riser_via [expr {$x - 0.4}] [expr {$x - 0.08}] $vbcas_track

    # cascode drain up on a narrow metal2 riser to the metal4 output track
    # The riser stays on metal2 so that it passes far below the other half's
    # metal4 track where the two cross.
    set out [track_of $out_tracks $x]
    lassign $out y1 y2
    rect metal2 [expr {$x - 0.15}] [expr {$yk + 0.9}] [expr {$x + 0.15}] $y2
    rect metal2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    cut via2 [expr {$x - 0.16}] [expr {$y1 + 0.1}] [expr {$x + 0.16}] [expr {$y2 - 0.1}]
    cut via3 [expr {$x - 0.16}] [expr {$y1 + 0.1}] [expr {$x + 0.16}] [expr {$y2 - 0.1}]
}

# Dummy unit with every terminal on metal1, tied to the side tap bar
proc dummy {name y} {
    global side_bar
    set x [column_x -1]
    device sky130_fd_pr__nfet_01v8 $name $x $y w 2 l 0.15 nf 2 m 1 guard 0
    rect metal1 [expr {$x - 0.64}] [expr {$y - 1.39}] [expr {$x + 0.64}] [expr {$y + 1.39}]
    rect metal1 [expr {-[lindex $side_bar 0] - 0.1}] [expr {$y - 1.0}] [expr {$x - 0.5}] [expr {$y + 1.0}]
}

# Track pair with its crossover at the centre line
# Half P steps across on the metal above and half N jogs on the track metal
# between P's track ends. P's step is a narrow bar halfway between the
# tracks, so that the two nets overlap only where the bar crosses N's jog.
proc track_pair {pair left_end right_end {level 2}} {
    global sx metal_names via_names
    set keep $sx
    set sx 1
    set track [lindex $metal_names $level]
    set step [lindex $metal_names [expr {$level + 1}]]
    set via [lindex $via_names $level]
    if {$level == 2} {
        lassign {0.5 0.55 0.85 0.45 0.95 0.1} end v1 v2 w1 w2 inset
    } else {
        lassign {0.65 0.72 1.04 0.62 1.12 0.09} end v1 v2 w1 w2 inset
    }
    lassign $pair first second
    lassign $first f1 f2
    lassign $second s1 s2
    set lo [expr {min($f1, $s1)}]
    set hi [expr {max($f2, $s2)}]
    set ym [expr {($f1 + $f2 + $s1 + $s2) / 4.0}]

    # half P
    rect $track [expr {-$left_end}] $f1 -$end $f2
    rect $track $end $s1 $right_end $s2
    rect $step -$w2 [expr {min($f1, $ym - 0.15)}] -$w1 [expr {max($f2, $ym + 0.15)}]
    rect $step -$w2 [expr {$ym - 0.15}] $w2 [expr {$ym + 0.15}]
    rect $step $w1 [expr {min($s1, $ym - 0.15)}] $w2 [expr {max($s2, $ym + 0.15)}]
    cut $via -$v2 [expr {$f1 + $inset}] -$v1 [expr {$f2 - $inset}]
    cut $via $v1 [expr {$s1 + $inset}] $v2 [expr {$s2 - $inset}]

    # half N
    rect $track [expr {-$right_end}] $s1 0.3 $s2
    rect $track -0.3 $lo 0.3 $hi
    rect $track -0.3 $f1 $left_end $f2
    set sx $keep
}

# Output pair on metal4 with its crossover at the centre line
# Half P turns on metal4 and half N steps under the turn on metal3.
proc out_pair {pair end} {
    global sx
    set keep $sx
    set sx 1
    lassign $pair first second
    lassign $first f1 f2
    lassign $second s1 s2
    set ym [expr {($f2 + $s1) / 2.0}]

    # half P
    rect metal4 -$end $f1 0.25 $f2
    rect metal4 -0.25 $f1 0.25 $s2
    rect metal4 -0.25 $s1 $end $s2

    # half N
    rect metal4 0.6 $f1 $end $f2
    rect metal4 -$end $s1 -0.6 $s2
    rect metal3 0.6 $f1 1.1 [expr {$ym + 0.2}]
    rect metal3 -1.1 [expr {$ym - 0.2}] 1.1 [expr {$ym + 0.2}]
    rect metal3 -1.1 [expr {$ym - 0.2}] -0.6 $s2
    cut via3 0.7 [expr {$f1 + 0.1}] 1.02 [expr {$f2 - 0.1}]
    cut via3 -1.02 [expr {$s1 + 0.1}] -0.7 [expr {$s2 - 0.1}]
    set sx $keep
}

# Half P, or half N when mirrored
proc half {suffix} {
    global p_columns yc yk mim_side mim_cx mim_cy mim_top mim_bottom_x mim_top_x
    global gate_tracks lna_tracks out_tracks
    global vbcg_bus rg_x rload_x rload_y load_length track_end side_bar

    foreach c $p_columns {
        column $c $suffix
    }
    dummy DCG_$suffix $yc
    dummy DCAS_$suffix $yk

    # labels of the inner nets on a middle column's drain link and the gate track
    set x [column_x [lindex $p_columns end-2]]
    label_on drain_[string tolower $suffix] metal3 [expr {$x - 0.2}] [expr {$yc + 1.2}] [expr {$x + 0.2}] [expr {$yc + 1.8}]
    lassign [lindex $gate_tracks 0] y1 y2
    label_on gate_[string tolower $suffix] metal2 [expr {-$track_end}] $y1 [expr {-$track_end + 1.0}] $y2

    # input and output port labels at the left ends of their first tracks
    lassign [lindex $lna_tracks 0] y1 y2
    label_on LNA_$suffix metal3 [expr {-$track_end}] $y1 [expr {-$track_end + 1.0}] $y2
    lassign [lindex $out_tracks 0] y1 y2
    label_on OUT_$suffix metal4 [expr {-$track_end}] $y1 [expr {-$track_end + 1.0}] $y2

    # Cross-coupling MIM beside the centre line, bottom plate on this half's
    # gate track and top plate on the other half's input track
    device sky130_fd_pr__cap_mim_m3_1 C_$suffix -$mim_cx $mim_cy w $mim_side l $mim_side wmax 200 lmax 200
    set x1 $mim_bottom_x
    set x2 [expr {$x1 + 1.2}]
    lassign [lindex $gate_tracks 0] y1 y2
    rect metal3 $x1 [expr {$mim_top - 0.2}] $x2 $y2
    cut via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    set x2 $mim_top_x
    set x1 [expr {$x2 - 1.2}]
    lassign [lindex $lna_tracks 1] y1 y2
    rect metal4 $x1 [expr {$mim_top - 1.2}] $x2 $y2
    cut via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.09}] [expr {$x2 - 0.2}] [expr {$y2 - 0.09}]

    # gate bias resistor from the gate track down to VB_CG
    lassign [lindex $gate_tracks 0] y1 y2
    set gy [expr {($y1 + $y2) / 2.0}]
    set len 20
    set cy [expr {$gy - $len / 2.0 - 1.05}]
    device sky130_fd_pr__res_high_po_0p35 RG_$suffix -$rg_x $cy w 0.35 l $len guard 0
    set lo [list [expr {$cy - $len/2.0 - 2.05}] [expr {$cy - $len/2.0 - 0.05}]]
    set hi [list [expr {$cy + $len/2.0 + 0.05}] [expr {$cy + $len/2.0 + 2.05}]]
    rect metal1 [expr {-$rg_x - 0.3}] [lindex $hi 0] [expr {-$rg_x + 0.3}] [lindex $hi 1]
    rect metal2 [expr {-$rg_x - 0.4}] $y1 -$track_end $y2
    riser_via [expr {-$rg_x - 0.3}] [expr {-$rg_x + 0.3}] [list $y1 $y2]
    rect metal1 [expr {-$rg_x - 0.3}] [lindex $vbcg_bus 0] [expr {-$rg_x + 0.3}] [lindex $lo 1]
    riser_via [expr {-$rg_x - 0.3}] [expr {-$rg_x + 0.3}] $vbcg_bus

    # load resistor, bottom pad down to this half's output track
    device sky130_fd_pr__res_high_po_1p41 RL_$suffix -$rload_x $rload_y w 2 l $load_length wmax 2 guard 0
    lassign [lindex $out_tracks 0] y1 y2
    rect metal1 [expr {-$rload_x - 0.3}] $y1 [expr {-$rload_x + 0.3}] [expr {$rload_y - $load_length / 2.0 - 1.0}]
    stack [expr {-$rload_x - 0.4}] [expr {$y1 + 0.1}] [expr {-$rload_x + 0.4}] [expr {$y2 - 0.1}] 1 4

    # tie from the side tap bar to the guard ring
    rect metal1 -33.3 0.5 [expr {-[lindex $side_bar 1] + 0.2}] 1.5
}

foreach {suffix sign} {P 1 N -1} {
    set sx $sign
    half $suffix
}
set sx 1

# Track pairs and single lines
track_pair $lna_tracks $track_end $track_end 3
track_pair $gate_tracks $rg_x $track_end
out_pair $out_tracks $track_end
track_pair $drain_tracks $track_end $track_end
lassign $vbcas_track y1 y2
rect metal2 -$track_end $y1 $track_end $y2
label_on VB_CAS metal2 -1.0 $y1 1.0 $y2
lassign $vbcg_bus y1 y2
rect metal2 [expr {-$rg_x - 0.4}] $y1 [expr {$rg_x + 0.4}] $y2
label_on VB_CG metal2 -1.0 $y1 1.0 $y2

# VDD18 across the load resistors' top pads
set vdd_y [list [expr {$rload_y + $load_length / 2.0 + 1.0}] [expr {$rload_y + $load_length / 2.0 + 2.05}]]
lassign $vdd_y y1 y2
rect metal1 [expr {-$rload_x - 0.95}] $y1 [expr {$rload_x + 0.95}] $y2
label_on VDD18 metal1 -1.0 $y1 1.0 $y2

# Substrate taps around both rows, metal1 on the sides only so that the
# metal1 risers can cross the bars above and below
set tap_y1 [expr {$yc - 2.2}]
set tap_y2 [expr {$yk + 2.2}]
lassign $side_bar b1 b2
tap_bar psubdiff psubdiffcont -$b2 $tap_y1 -$b1 $tap_y2
tap_bar psubdiff psubdiffcont $b1 $tap_y1 $b2 $tap_y2
tap_bar_li psubdiff psubdiffcont -$b1 $tap_y1 $b1 [expr {$tap_y1 + 0.6}]
tap_bar_li psubdiff psubdiffcont -$b1 [expr {$tap_y2 - 0.6}] $b1 $tap_y2

# Substrate guard ring on VSS
lassign $ring_y r1 r2
tap_ring psubdiff psubdiffcont -$ring_x $r1 $ring_x $r2
label_on VSS metal1 -1.0 [expr {$r1 + 0.2}] 1.0 [expr {$r1 + 0.7}]

paint_cuts

# Write the GDS, ports in the schematic's order
write_cell $out {LNA_P LNA_N OUT_P OUT_N VB_CG VB_CAS VDD18 VSS}
quit -noprompt
