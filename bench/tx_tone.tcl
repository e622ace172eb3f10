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

# Device, MIM and well junction margins
benchpost_stress_margins $table
