# core_sp figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

# Port voltages at 2.0 GHz, 1 V differential EMF in each run
foreach run {forward reverse} {
    set table [rfmeas::read_wrdata [file join $dir core_sp_$run.txt]]
    set v1($run) [rfmeas::value_at $table v1 2e9]
    set v2($run) [rfmeas::value_at $table v2 2e9]
}
lassign [rfmeas::s_matrix $v1(forward) $v2(forward) $v1(reverse) $v2(reverse) 1.0] s11 s12 s21 s22

# Loss by MAG, which fails unless the core is unconditionally stable
set mag [rfmeas::max_available_gain $s11 $s12 $s21 $s22]
lassign [rfmeas::stability $s11 $s12 $s21 $s22] k delta

puts [format "loss_db = %.4f" [expr {-[rfmeas::db10 $mag]}]]
puts [format "s21_plain_db = %.4f" [expr {-[rfmeas::db20 $s21]}]]
puts [format "s11_db = %.3f" [rfmeas::db20 $s11]]
puts [format "s22_db = %.3f" [rfmeas::db20 $s22]]
puts [format "rollett_k = %.4f" $k]
