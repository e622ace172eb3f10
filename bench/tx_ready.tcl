# tx_ready figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools benchpost.tcl]
set dir [benchpost_dir]

set table [rfmeas::read_wrdata [file join $dir tx_ready.txt]]
set time [rfmeas::column $table time]
set vdd33 [rfmeas::number $env(SIGNOFF_VDD33) "VDD33"]

# Take the event where the pin crosses half of VDD18
set rxen [rfmeas::column $table rxen]
set half [expr {0.5 * [rfmeas::number $env(SIGNOFF_VDD) "VDD18"]}]
set event {}
foreach t $time value $rxen previous [concat [lindex $rxen 0] $rxen] {
    if {$previous >= $half && $value < $half} {
        set event $t
        break
    }
}
if {$event eq ""} {
    error "tx_ready: RXEN never falls through $half V"
}

# Require Tx at the end of the run
set vsd_final [lindex [rfmeas::column $table vsd] end]
if {$vsd_final < 0.9 * $vdd33} {
    error "tx_ready: VSD ends at $vsd_final V, not in Tx"
}

# Wait for the gates and every stack node
set signals [list \
    [list VGSER [rfmeas::column $table vgser] 0.0 [expr {0.1 * $vdd33}]] \
    [list VGSH [rfmeas::column $table vgsh] $vdd33 [expr {0.1 * $vdd33}]]]
foreach node {vsd a_p mid_p b_p a_n mid_n b_n} {
    lappend signals [list [string toupper $node] [rfmeas::column $table $node] \
        $vsd_final [expr {0.1 * $vsd_final}]]
}
lassign [rfmeas::ready_time $time $signals $event] ready label
puts [format "tx_ready_ns = %.1f" [expr {$ready * 1e9}]]
puts "tx ready set by $label"
