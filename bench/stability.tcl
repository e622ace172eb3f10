# stability figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set forward [rfmeas::read_wrdata [file join $dir stability_fwd.txt]]
set reverse [rfmeas::read_wrdata [file join $dir stability_rev.txt]]
set freqs [rfmeas::column $forward [dict get $forward scale]]
set reverse_freqs [rfmeas::column $reverse [dict get $reverse scale]]
if {[llength $freqs] != [llength $reverse_freqs]} {
    error "stability: forward run has [llength $freqs] points, reverse run [llength $reverse_freqs]"
}
if {[llength $freqs] < 100} {
    error "stability: only [llength $freqs] frequencies, too few to find a dip"
}

# Take the real parts of the LNTA's input impedances
set rin_diff {}
foreach z [rfmeas::column $forward zdiff] {
    lappend rin_diff [lindex [rfmeas::complex $z] 0]
}
set rin_cm {}
foreach z [rfmeas::column $reverse zcm] {
    lappend rin_cm [lindex [rfmeas::complex $z] 0]
}

# Take K and |delta| of the receive path at every frequency
set rollett {}
set deltas {}
set mus {}
foreach freq $freqs freq_reverse $reverse_freqs \
        v1f [rfmeas::column $forward v1] v2f [rfmeas::column $forward v2] \
        v1r [rfmeas::column $reverse v1] v2r [rfmeas::column $reverse v2] {
    if {![rfmeas::near $freq $freq_reverse]} {
        error "stability: forward and reverse runs differ in frequency ($freq, $freq_reverse)"
    }
    lassign [rfmeas::s_matrix $v1f $v2f $v1r $v2r 1.0] s11 s12 s21 s22
    lassign [rfmeas::stability $s11 $s12 $s21 $s22] k delta
    lappend rollett $k
    lappend deltas $delta
    lappend mus [rfmeas::mu_factor $s11 $s12 $s21 $s22]
}

lassign [rfmeas::worst_min_at $rin_diff $freqs] value freq
puts [format "rin_diff_min_ohm = %.3f" $value]
puts [format "rin_diff_min_ghz = %.4f" [expr {$freq * 1e-9}]]
lassign [rfmeas::worst_min_at $rin_cm $freqs] value freq
puts [format "rin_cm_min_ohm = %.3f" $value]
puts [format "rin_cm_min_ghz = %.4f" [expr {$freq * 1e-9}]]
lassign [rfmeas::worst_min_at $rollett $freqs] value freq
puts [format "rollett_min = %.4f" $value]
puts [format "rollett_min_ghz = %.4f" [expr {$freq * 1e-9}]]
puts [format "delta_at_rollett_min = %.4f" [lindex $deltas [lsearch -exact $freqs $freq]]]
puts [format "delta_max = %.4f" [rfmeas::worst_max $deltas]]
lassign [rfmeas::worst_min_at $mus $freqs] value freq
puts [format "mu_min = %.4f" $value]
puts [format "mu_min_ghz = %.4f" [expr {$freq * 1e-9}]]
