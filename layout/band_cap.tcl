# band_cap layout

set out build/layout/band_cap.gds

load band_cap -force
snap internal
tech unlock *

source [file join [file dirname [info script]] paint.tcl]

# The LNA_P side is drawn left of the switch and the LNA_N side is the same
# code with x negated.

# Tap ring with li alone on the sides that lie under the SW spines, because
# metal1 there adds to each spine's capacitance to VSS
proc tap_ring_sides {diff contact x1 y1 x2 y2} {
    tap_bar $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.9}]
    tap_bar $diff $contact $x1 [expr {$y2 - 0.9}] $x2 $y2
    tap_bar_li $diff $contact $x1 $y1 [expr {$x1 + 0.9}] $y2
    tap_bar_li $diff $contact [expr {$x2 - 0.9}] $y1 $x2 $y2
}

# Floor plan in um, switch centred on the origin
set pitch 0.48
set nf 80
set mim_w 22.0
set mim_cx 20.13
set res_x 34.0
set res_len 50
set spine_x 2.0
set via_cover 78
set strip_end 8.6
set strip_half 19.4
set ring_x 3.6
set ring_y 20.3
set gate_route {22.2 22.8}
set bias_bus {28.0 28.8}
set guard {-36.8 -29.4 36.8 30.6}
set inv_x {-20.0 -17.0}
set inv_ny 14.4

# Switch, fingers across the differential axis
# Each stripe's metal1 stops short of the far end, so drain and source
# metal1 run side by side over only part of the finger. The li carries the
# rest, which adds under 0.1 ohm to the switch at 78 percent.
device sky130_fd_pr__nfet_01v8 M1 0 0 -turn 90 w 5 l 0.15 nf $nf m 1 guard 0 \
    viasrc +$via_cover viadrn -$via_cover

# drain stripes to the SW_D spine on the left, source stripes to SW_S on the right
for {set k 0} {$k <= $nf} {incr k} {
    set y [expr {($nf / 2.0 - $k) * $pitch}]
    set side [expr {$k % 2 ? -1 : 1}]
    set sx $side
    rect metal1 0.39 [expr {$y - 0.13}] 2.36 [expr {$y + 0.13}]
    cut via1 0.45 [expr {$y - 0.13}] 2.3 [expr {$y + 0.13}]
    rect metal2 0.39 [expr {$y - 0.13}] $spine_x [expr {$y + 0.13}]
}
set sx 1

# gate straps on both ends of the fingers, joined above and below
foreach sign {1 -1} {
    set sx $sign
    rect metal1 2.66 -20.2 2.89 20.2
}
set sx 1
rect metal1 -2.89 19.55 2.89 20.2
rect metal1 -2.89 -20.2 2.89 -19.55
stack -0.3 19.8 0.3 20.06 1 2
rect metal2 -0.5 19.7 0.5 [lindex $gate_route 0]
stack -0.2 21.5 0.2 21.9 2 3

# P-well taps around the switch
tap_ring_sides psubdiff psubdiffcont [expr {-$ring_x - 0.9}] [expr {-$ring_y - 0.9}] [expr {$ring_x + 0.9}] [expr {$ring_y + 0.9}]

proc side {} {
    global mim_w mim_cx res_x res_len spine_x strip_end strip_half bias_bus

    # SW spine on metal2 joining its stripes, clear of the other net's
    # metal1, then metal3 to the bottom plate of its MIM
    rect metal2 [expr {-$strip_end}] [expr {-$strip_half}] [expr {-$spine_x}] $strip_half
    rect metal3 [expr {-$strip_end}] [expr {-$strip_half}] -4.7 $strip_half
    cut via2 [expr {-$strip_end + 0.6}] [expr {-$strip_half + 0.2}] -4.9 [expr {$strip_half - 0.2}]

    # MIM, bottom-plate side towards the switch
    device sky130_fd_pr__cap_mim_m3_1 [expr {$::sx > 0 ? "C1" : "C2"}] [expr {-$mim_cx}] 0 \
        w $mim_w l $mim_w wmax 200 lmax 200

    # bias resistor beside the MIM, switch end at the bottom
    set rc [expr {-$res_x}]
    device sky130_fd_pr__res_high_po_0p35 [expr {$::sx > 0 ? "R1" : "R2"}] $rc 0 w 0.35 l $res_len guard 0
    set pad [expr {$res_len / 2.0 + 0.05}]
    rect metal1 [expr {$rc - 0.3}] [expr {-$pad - 2.0}] [expr {$rc + 0.3}] [expr {-$pad}]
    rect metal1 [expr {$rc - 0.3}] $pad [expr {$rc + 0.3}] [expr {$pad + 2.0}]

    # bottom plate down to the resistor on metal3
    set edge [expr {-$mim_cx - $mim_w / 2.0 - 0.93}]
    rect metal3 [expr {$edge - 0.74}] [expr {-$pad - 1.9}] [expr {$edge + 0.16}] 10.0
    rect metal3 [expr {$rc - 0.3}] [expr {-$pad - 1.9}] [expr {$edge + 0.16}] [expr {-$pad - 0.1}]
    stack [expr {$rc - 0.2}] [expr {-$pad - 1.85}] [expr {$rc + 0.2}] [expr {-$pad - 0.15}] 1 3

    # bias end up to the BIAS bus
    rect metal1 [expr {$rc - 0.3}] $pad [expr {$rc + 0.3}] [lindex $bias_bus 1]
    stack [expr {$rc - 0.2}] [expr {[lindex $bias_bus 0] + 0.1}] [expr {$rc + 0.2}] [expr {[lindex $bias_bus 1] - 0.1}] 1 2
}

foreach sign {1 -1} {
    set sx $sign
    side
}
set sx 1
label_on SW_D metal2 -7.0 -1.0 -5.0 1.0
label_on SW_S metal2 5.0 -1.0 7.0 1.0
label_on LNA_P metal4 [expr {-$mim_cx - 2.0}] -2.0 [expr {-$mim_cx + 2.0}] 2.0
label_on LNA_N metal4 [expr {$mim_cx - 2.0}] -2.0 [expr {$mim_cx + 2.0}] 2.0

# BIAS bus across the top
rect metal2 [expr {-$res_x - 0.3}] [lindex $bias_bus 0] [expr {$res_x + 0.3}] [lindex $bias_bus 1]
label_on BIAS metal2 -1.0 [lindex $bias_bus 0] 1.0 [lindex $bias_bus 1]

# Inverter: pfet over nfet, gate joined between them, output on metal2
proc inverter {pname nname x ny} {
    set py [expr {$ny + 4.0}]
    device sky130_fd_pr__pfet_01v8 $pname $x $py w 2 l 0.15 nf 2 m 1 guard 0
    device sky130_fd_pr__nfet_01v8 $nname $x $ny w 2 l 0.15 nf 1 m 1 guard 0

    # pfet gate contacts joined round its right side
    rect metal1 [expr {$x + 0.095}] [expr {$py + 1.205}] [expr {$x + 1.05}] [expr {$py + 1.435}]
    rect metal1 [expr {$x + 0.8}] [expr {$py - 1.435}] [expr {$x + 1.05}] [expr {$py + 1.435}]
    rect metal1 [expr {$x - 0.385}] [expr {$py - 1.435}] [expr {$x + 1.05}] [expr {$py - 1.205}]

    # gate join to the nfet and input pad on the left
    rect metal1 [expr {$x - 0.385}] [expr {$ny + 1.16}] [expr {$x + 0.145}] [expr {$py - 1.205}]
    rect metal1 [expr {$x - 1.3}] [expr {$ny + 1.77}] [expr {$x - 0.385}] [expr {$ny + 2.23}]
    stack [expr {$x - 1.2}] [expr {$ny + 1.87}] [expr {$x - 0.94}] [expr {$ny + 2.13}] 1 2

    # output: pfet middle stripe and nfet right stripe
    rect metal1 [expr {$x - 0.16}] [expr {$py - 0.86}] [expr {$x + 0.16}] [expr {$py - 0.14}]
    cut via1 [expr {$x - 0.13}] [expr {$py - 0.8}] [expr {$x + 0.13}] [expr {$py - 0.2}]
    rect metal1 [expr {$x + 0.06}] [expr {$ny + 0.14}] [expr {$x + 0.38}] [expr {$ny + 0.86}]
    cut via1 [expr {$x + 0.09}] [expr {$ny + 0.2}] [expr {$x + 0.35}] [expr {$ny + 0.8}]
    rect metal2 [expr {$x - 0.215}] [expr {$ny + 0.145}] [expr {$x + 0.445}] [expr {$py - 0.145}]

    # pfet outer stripes to the n-well tap, the right one over metal2
    rect metal1 [expr {$x + 0.32}] [expr {$py + 0.14}] [expr {$x + 0.64}] [expr {$py + 0.86}]
    cut via1 [expr {$x + 0.35}] [expr {$py + 0.2}] [expr {$x + 0.61}] [expr {$py + 0.8}]
    rect metal1 [expr {$x - 1.24}] [expr {$py + 0.24}] [expr {$x - 0.365}] [expr {$py + 0.86}]
    cut via1 [expr {$x - 1.18}] [expr {$py + 0.3}] [expr {$x - 0.92}] [expr {$py + 0.8}]
    rect metal2 [expr {$x - 1.26}] [expr {$py + 0.14}] [expr {$x + 0.7}] [expr {$py + 0.86}]
    rect metal1 [expr {$x - 1.24}] [expr {$py + 0.24}] [expr {$x - 0.94}] [expr {$py + 2.0}]

    # nfet bottom gate contact, widened to the least metal1 area
    rect metal1 [expr {$x - 0.2}] [expr {$ny - 1.45}] [expr {$x + 0.2}] [expr {$ny - 1.16}]

    # nfet left stripe down to the substrate tap
    rect metal1 [expr {$x - 0.95}] [expr {$ny - 0.7}] [expr {$x - 0.105}] [expr {$ny - 0.3}]
    rect metal1 [expr {$x - 0.95}] [expr {$ny - 2.4}] [expr {$x - 0.65}] [expr {$ny - 0.3}]
}

# Inverters above C1: BAND to GATE, then GATE to BIAS
lassign $inv_x x1 x2
set py [expr {$inv_ny + 4.0}]
inverter M2 M3 $x1 $inv_ny
inverter M4 M5 $x2 $inv_ny
rect nwell [expr {$x1 - 1.9}] [expr {$py - 1.7}] [expr {$x2 + 1.5}] [expr {$py + 3.1}]
tap_bar nsubdiff nsubdiffcont [expr {$x1 - 1.6}] [expr {$py + 1.9}] [expr {$x2 + 1.2}] [expr {$py + 2.8}]
label_on VDD18 metal1 [expr {$x1 - 0.5}] [expr {$py + 2.1}] [expr {$x1 + 0.5}] [expr {$py + 2.6}]
tap_bar psubdiff psubdiffcont [expr {$x1 - 1.5}] [expr {$inv_ny - 3.2}] [expr {$x2 + 1.0}] [expr {$inv_ny - 2.3}]
rect metal1 [expr {$x2 + 0.9}] [expr {$inv_ny - 3.1}] [expr {-$ring_x - 0.2}] [expr {$inv_ny - 2.4}]
cut mcon [expr {-$ring_x - 0.7}] [expr {$inv_ny - 3.0}] [expr {-$ring_x - 0.4}] [expr {$inv_ny - 2.5}]

# BAND input
rect metal2 [expr {$x1 - 3.0}] [expr {$inv_ny + 1.77}] [expr {$x1 - 1.2}] [expr {$inv_ny + 2.23}]
label_on BAND metal2 [expr {$x1 - 2.9}] [expr {$inv_ny + 1.8}] [expr {$x1 - 2.3}] [expr {$inv_ny + 2.2}]

# GATE from the first inverter's output to the second's input, then over
# metal3 to the switch
rect metal2 [expr {$x1 + 0.445}] [expr {$inv_ny + 1.77}] [expr {$x2 - 0.84}] [expr {$inv_ny + 2.23}]
stack [expr {$x1 + 1.1}] [expr {$inv_ny + 1.8}] [expr {$x1 + 1.5}] [expr {$inv_ny + 2.2}] 2 3
rect metal3 [expr {$x1 + 1.0}] [expr {$inv_ny + 1.7}] [expr {$x1 + 1.6}] [lindex $gate_route 1]
rect metal3 [expr {$x1 + 1.1}] [lindex $gate_route 0] 0.3 [lindex $gate_route 1]
rect metal3 -0.3 21.3 0.3 [lindex $gate_route 1]
label_on GATE metal2 -0.4 20.4 0.4 21.0

# BIAS from the second inverter's output up to the bus
rect metal2 [expr {$x2 + 0.445}] [expr {$inv_ny + 1.77}] [expr {$x2 + 2.0}] [expr {$inv_ny + 2.23}]
rect metal2 [expr {$x2 + 1.6}] [expr {$inv_ny + 1.77}] [expr {$x2 + 2.0}] [lindex $bias_bus 1]

# Substrate guard ring on VSS, joined to the switch's taps
lassign $guard gx1 gy1 gx2 gy2
tap_ring psubdiff psubdiffcont $gx1 $gy1 $gx2 $gy2
rect metal1 -0.5 [expr {$gy1 + 0.5}] 0.5 [expr {-$ring_y - 0.5}]
label_on VSS metal1 -1.0 [expr {$gy1 + 0.2}] 1.0 [expr {$gy1 + 0.7}]

paint_cuts

# Write the GDS, ports in the schematic's order
write_cell $out {LNA_P LNA_N BAND VDD18 VSS}
quit -noprompt
