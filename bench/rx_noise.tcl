# rx_noise figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set noise [benchpost_rx_noise $dir [expr {$env(SIGNOFF_TEMP) + 273.15}]]
puts [format "front_loss_db = %.3f" [expr {-[rfmeas::db10 [dict get $noise gain_front]]}]]
puts [format "lnta_nf_db = %.3f" [rfmeas::db10 [dict get $noise f_lnta]]]
puts [format "nf_db = %.3f" [rfmeas::db10 [dict get $noise factor]]]
