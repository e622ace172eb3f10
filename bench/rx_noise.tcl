# rx_noise figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set boltzmann 1.380649e-23
set t0 290.0
set temp_k [expr {$env(SIGNOFF_TEMP) + 273.15}]
set figures [rfmeas::read_print [file join $dir run.log]]

# Front network available gain, source matched to 100 ohm differential
proc port_voltages {path} {
    set table [rfmeas::read_wrdata $path]
    set scale [dict get $table scale]
    set freq [lindex [rfmeas::column $table $scale] 0]
    return [list $freq [rfmeas::value_at $table v1 $freq] [rfmeas::value_at $table v2 $freq]]
}
lassign [port_voltages [file join $dir noise_fwd.txt]] freq v1_forward v2_forward
lassign [port_voltages [file join $dir noise_rev.txt]] freq v1_reverse v2_reverse
lassign [rfmeas::s_matrix $v1_forward $v2_forward $v1_reverse $v2_reverse 1.0] s11 s12 s21 s22
set gain_front [rfmeas::available_gain $s21 $s22]
set f_front [rfmeas::passive_nf [expr {1.0 / $gain_front}] $temp_k]

# LNTA noise factor from the front network's output impedance
set rsource [rfmeas::figure $figures zout_r_ohm]
set table [rfmeas::read_wrdata [file join $dir noise_lnta_ac.txt]]
set transfer [rfmeas::cabs [rfmeas::value_at $table vout $freq]]
set n_source [expr {4.0 * $boltzmann * $t0 * $rsource * $transfer ** 2}]
set table [rfmeas::read_wrdata [file join $dir noise_lnta.txt]]
set n_other [expr {[rfmeas::value_at $table onoise_spectrum $freq] ** 2}]
set f_lnta [rfmeas::noise_factor $n_other $n_source]

puts [format "front_loss_db = %.3f" [expr {-[rfmeas::db10 $gain_front]}]]
puts [format "lnta_nf_db = %.3f" [rfmeas::db10 $f_lnta]]
puts [format "nf_db = %.3f" [rfmeas::db10 [rfmeas::friis $f_front $gain_front $f_lnta]]]
