# tx_tone figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir tx_tone.txt]]
set time [rfmeas::column $table time]
set freq 2e9

# Isolation over the last 50 ns of each tone level
proc isolation {table time freq t0 t1} {
    set vant [rfmeas::fourier $time [rfmeas::column $table vant] $freq $t0 $t1]
    set vlna [rfmeas::fourier $time [rfmeas::column $table vlna] $freq $t0 $t1]
    return [rfmeas::db20 [rfmeas::cdiv $vant $vlna]]
}
# Antenna level of each step, which must reach 0 dBm and 23 dBm
set antenna [rfmeas::column $table vant]
set level_low [rfmeas::peak_dbm [rfmeas::cabs [rfmeas::fourier $time $antenna $freq 250e-9 300e-9]] 100.0]
set level_high [rfmeas::peak_dbm [rfmeas::cabs [rfmeas::fourier $time $antenna $freq 550e-9 600e-9]] 100.0]
puts [format "antenna_low_dbm = %.3f" $level_low]
puts [format "antenna_high_dbm = %.3f" $level_high]
set peak 0.0
foreach t $time value $antenna {
    if {$t >= 550e-9} {
        set peak [expr {max($peak, abs($value))}]
    }
}
puts [format "antenna_high_peak_v = %.3f" $peak]
if {$level_low < 0.0 || $level_high < 23.0} {
    puts "ERROR: antenna carries [format %.3f $level_low] dBm and [format %.3f $level_high] dBm, below 0 dBm and 23 dBm"
    exit 1
}

set iso_low [isolation $table $time $freq 250e-9 300e-9]
set iso_high [isolation $table $time $freq 550e-9 600e-9]
puts [format "iso_0dbm_db = %.3f" $iso_low]
puts [format "iso_23dbm_db = %.3f" $iso_high]
puts [format "iso_shift_db = %.4f" [rfmeas::largest_magnitude [list [expr {$iso_high - $iso_low}]]]]

# Terminal pairs of every switch device against the g5v0d10v5 rating
set devices [benchpost_switch_devices]
set pairs {
    gate-source g s 5.5
    gate-drain  g d 5.5
    gate-body   g b 5.5
    body-drain  b d 5.5
    body-source b s 5.5
    drain-source d s 10.5
}
set items {}
foreach {device nodes} $devices {
    lassign $nodes node(d) node(g) node(s) node(b)
    foreach {pair first second limit} $pairs {
        if {$node($first) eq "0" && $node($second) eq "0"} {
            continue
        }
        if {$node($first) eq "0"} {
            lappend items [list "$device $pair" $node($second) 0 $limit]
        } else {
            lappend items [list "$device $pair" $node($first) $node($second) $limit]
        }
    }
}
lassign [rfmeas::stress_margin $table $items] margin label
puts [format "stress_margin_v = %.4f" $margin]
puts "stress margin set by $label"

# MIM and well junction margins, not judged
set mims {}
foreach leg {p n} {
    foreach {name a b} {
        antenna_block ant a  lna_block b lna  m1_drain_source a mid
        m1_gate_drain g1 a  m1_gate_source g1 mid  m2_gate_drain g2 mid  m2_gate_source g2 b
        m1_well_drain pw1 a  m1_well_source pw1 mid  m2_well_drain pw2 mid  m2_well_source pw2 b
    } {
        lappend mims [list "${name}_$leg" ${a}_$leg ${b}_$leg 5.0]
    }
}
lassign [rfmeas::stress_margin $table $mims] margin label
puts [format "mim_margin_v = %.4f" $margin]
puts "mim margin set by $label"
set wells {}
foreach leg {p n} {
    lappend wells [list "pw1_dnw_$leg" dnw_$leg pw1_$leg 5.5] [list "pw2_dnw_$leg" dnw_$leg pw2_$leg 5.5]
}
lassign [rfmeas::stress_margin $table $wells] margin label
puts [format "well_junction_margin_v = %.4f" $margin]
puts "well junction margin set by $label"
