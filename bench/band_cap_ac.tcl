# band_cap_ac figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

# Differential admittance at 2.0 GHz, 1 V differential in each band
set freq 2e9
set omega [expr {2.0 * acos(-1.0) * $freq}]
set table [rfmeas::read_wrdata [file join $dir band_cap_ac.txt]]
foreach band {0 1} {
    lassign [rfmeas::value_at $table id$band $freq] g($band) b($band)
    if {$b($band) <= 0.0 || $g($band) <= 0.0} {
        error "band_cap_ac: band $band admittance $g($band) + j$b($band) S is not a lossy capacitance"
    }
    set cap($band) [expr {$b($band) / $omega * 1e15}]
}

puts [format "cdiff_band0_ff = %.2f" $cap(0)]
puts [format "cdiff_band1_ff = %.2f" $cap(1)]
puts [format "step_ff = %.2f" [expr {$cap(0) - $cap(1)}]]
puts [format "q_band0 = %.2f" [expr {$b(0) / $g(0)}]]
puts [format "q_band1 = %.2f" [expr {$b(1) / $g(1)}]]
