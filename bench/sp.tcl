# sp figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

# Read each mode at 2.0 GHz, 1 V differential EMF
foreach mode {rx tx} {
    set table [rfmeas::read_wrdata [file join $dir sp_$mode.txt]]
    set v1 [rfmeas::value_at $table v1 2e9]
    set v2 [rfmeas::value_at $table v2 2e9]
    lassign [rfmeas::s_from_ports $v1 $v2 1.0] s11($mode) s21($mode)
}

puts [format "il_db = %.4f" [expr {-[rfmeas::db20 $s21(rx)]}]]
puts [format "iso_db = %.3f" [expr {-[rfmeas::db20 $s21(tx)]}]]
puts [format "rx_s11_db = %.3f" [rfmeas::db20 $s11(rx)]]
