# lnta_ac figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

# Differential input impedance and voltage gain at 2.0 GHz
set table [rfmeas::read_wrdata [file join $dir lnta_ac.txt]]
set vin [rfmeas::value_at $table vin 2e9]
set iin [rfmeas::value_at $table iin 2e9]
set vout [rfmeas::value_at $table vout 2e9]
lassign [rfmeas::cdiv $vin $iin] rin xin

puts [format "rin_ohm = %.2f" $rin]
puts [format "xin_ohm = %.2f" $xin]
puts [format "gain_db = %.3f" [rfmeas::db20 [rfmeas::cdiv $vout $vin]]]
