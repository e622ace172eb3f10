# Bench post-processor start

set benchpost_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $benchpost_root tools rfmeas.tcl]
source [file join $benchpost_root tools runlog.tcl]

# Screen the run's log and give its folder
proc benchpost_dir {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "benchpost: SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
    runlog::check [file join $dir run.log]
    return $dir
}

# Signals that hold Tx: gates at their Tx levels, VSD and every stack node at stack_level
proc benchpost_tx_signals {table vdd33 stack_level} {
    set signals [list \
        [list VGSER [rfmeas::column $table vgser] 0.0 [expr {0.1 * $vdd33}]] \
        [list VGSH [rfmeas::column $table vgsh] $vdd33 [expr {0.1 * $vdd33}]]]
    foreach node {vsd a_p mid_p b_p a_n mid_n b_n} {
        lappend signals [list [string toupper $node] [rfmeas::column $table $node] \
            $stack_level [expr {0.1 * $stack_level}]]
    }
    return $signals
}
