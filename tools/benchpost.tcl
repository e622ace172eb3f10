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
