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

# Largest of a list of waveform expressions over a window
proc window_peak {table time t0 t1 script} {
    set peak {}
    for {set index 0} {$index < [llength $time]} {incr index} {
        set t [lindex $time $index]
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set value [apply [list {table index} $script] $table $index]
        if {$peak eq "" || $value > $peak} {
            set peak $value
        }
    }
    if {$peak eq ""} {
        error "unsafe: no samples between $t0 and $t1"
    }
    return $peak
}

set columns {}
foreach name {lna_p lna_n gate_p gate_n vgser vgsh vsd} {
    dict set columns $name [rfmeas::column $table $name]
}
proc at {name index} {
    global columns
    return [lindex [dict get $columns $name] $index]
}

# LNTA input, source junctions and gate-source over windows after the edge
foreach {label t0 t1} {0_10 0 10e-9 10_20 10e-9 20e-9 20_50 20e-9 50e-9 50_200 50e-9 200e-9 200_400 200e-9 400e-9} {
    set from [expr {$edge + $t0}]
    set to [expr {$edge + $t1}]
    puts [format "lna_diff_peak_v_%s = %.3f" $label [window_peak $table $time $from $to {
        expr {abs([at lna_p $index] - [at lna_n $index])}
    }]]
    puts [format "source_forward_v_%s = %.3f" $label [window_peak $table $time $from $to {
        expr {max(-[at lna_p $index], -[at lna_n $index])}
    }]]
    puts [format "lnta_vgs_peak_v_%s = %.3f" $label [window_peak $table $time $from $to {
        expr {max(abs([at gate_p $index] - [at lna_p $index]), abs([at gate_n $index] - [at lna_n $index]))}
    }]]
}

# Switch bias lines at the end
foreach name {vgser vgsh vsd} {
    puts [format "%s_end_v = %.3f" $name [at $name end]]
}
