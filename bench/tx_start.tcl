# tx_start figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir tx_start.txt]]
set time [rfmeas::column $table time]
set freq 2e9
set t_tone 120e-9
set t_end 420e-9

# Require RXEN low before the tone starts
set half [expr {0.5 * [rfmeas::number $env(SIGNOFF_VDD) "VDD18"]}]
if {[rfmeas::value_at $table rxen $t_tone] > $half} {
    error "tx_start: RXEN is still high when the tone starts"
}

# Antenna level over the tone's last 50 ns, which must reach 23 dBm
set antenna [rfmeas::column $table vant]
set level [rfmeas::peak_dbm [rfmeas::cabs [rfmeas::fourier $time $antenna $freq [expr {$t_end - 50e-9}] $t_end]] 100.0]
puts [format "antenna_dbm = %.3f" $level]
if {$level < 23.0} {
    puts "ERROR: antenna carries [format %.3f $level] dBm, below 23 dBm"
    exit 1
}

# Isolation in 20 ns windows from the tone's start
set starts {}
set values {}
foreach window [rfmeas::window_isolation $time $antenna [rfmeas::column $table vlna] $freq $t_tone $t_end 20e-9] {
    lassign $window start value
    puts [format "isolation from %.0f ns: %.2f dB" [expr {($start - $t_tone) * 1e9}] $value]
    lappend starts $start
    lappend values $value
}
lassign [rfmeas::worst_min_at $values $starts] iso_min start
puts [format "iso_min_db = %.3f" $iso_min]
puts [format "least isolation in the window from %.0f ns after the tone's start" [expr {($start - $t_tone) * 1e9}]]

# Largest LNTA input excursion over the whole run
lassign [rfmeas::peak_excursion $time [list \
    [list LNA_P [rfmeas::column $table lna_p]] [list LNA_N [rfmeas::column $table lna_n]]]] peak when label
puts [format "lna_peak_v = %.4f" $peak]
puts [format "lna peak on %s at %.1f ns" $label [expr {$when * 1e9}]]

# Device, MIM and well junction margins over the whole run
benchpost_stress_margins $table
