# rx_ac figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir rx_ac.txt]]
set band [expr {int($env(SIGNOFF_BAND))}]
set centre [expr {2.0e9 + 0.4e9 * $band}]

# Take the worst match across the band
set s11_list {}
foreach vant [rfmeas::column $table vant] {
    lassign [rfmeas::s_from_ports $vant {0 0} 1.0] s11
    lappend s11_list [rfmeas::db20 $s11]
}
puts [format "s11_db = %.3f" [rfmeas::worst_max $s11_list]]

# Gain from the antenna node into the mixer load at the centre
set vant [rfmeas::value_at $table vant $centre]
set vout [rfmeas::value_at $table vout $centre]
puts [format "gain_db = %.3f" [rfmeas::db20 [rfmeas::cdiv $vout $vant]]]
