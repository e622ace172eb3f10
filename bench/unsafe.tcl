# unsafe sequence figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir unsafe.txt]]
set time [rfmeas::column $table time]
set freq 2e9
set edge 100e-9

# Antenna level over the first 50 ns
set level [rfmeas::peak_dbm [rfmeas::cabs [rfmeas::fourier $time [rfmeas::column $table vant] $freq 40e-9 90e-9]] 100.0]
puts [format "antenna_dbm = %.3f" $level]
if {$level < 23.0} {
    puts "ERROR: antenna carries [format %.3f $level] dBm, below 23 dBm"
    exit 1
}

# Waveforms that the LNTA sees
set lna_p [rfmeas::column $table lna_p]
set lna_n [rfmeas::column $table lna_n]
set waves [dict create lna_diff_peak_v {} source_forward_v {} lnta_vgs_peak_v {}]
foreach p $lna_p n $lna_n gp [rfmeas::column $table gate_p] gn [rfmeas::column $table gate_n] {
    dict lappend waves lna_diff_peak_v [expr {abs($p - $n)}]
    dict lappend waves source_forward_v [expr {max(-$p, -$n)}]
    dict lappend waves lnta_vgs_peak_v [expr {max(abs($gp - $p), abs($gn - $n))}]
}

# Largest value of a waveform over a window
proc window_peak {time values t0 t1} {
    set peak {}
    foreach t $time value $values {
        if {$t >= $t0 && $t <= $t1 && ($peak eq "" || $value > $peak)} {
            set peak $value
        }
    }
    if {$peak eq ""} {
        error "unsafe: no samples between $t0 and $t1"
    }
    return $peak
}

# Peaks over windows after the edge
foreach {label t0 t1} {0_10 0 10e-9 10_20 10e-9 20e-9 20_50 20e-9 50e-9 50_200 50e-9 200e-9 200_400 200e-9 400e-9} {
    dict for {name values} $waves {
        puts [format "%s_%s = %.3f" $name $label \
            [window_peak $time $values [expr {$edge + $t0}] [expr {$edge + $t1}]]]
    }
}

# Switch bias lines at the end
foreach name {vgser vgsh vsd} {
    puts [format "%s_end_v = %.3f" $name [lindex [rfmeas::column $table $name] end]]
}
