# rx_ac figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir rx_ac.txt]]
set band [expr {int($env(SIGNOFF_BAND))}]
set centre [expr {2.0e9 + 0.4e9 * $band}]

# Take the worst match across the band and the gain at its centre
set figures [benchpost_ac_figures $table $centre]
puts [format "s11_db = %.3f" [dict get $figures s11_db]]
puts [format "gain_db = %.3f" [dict get $figures gain_db]]
