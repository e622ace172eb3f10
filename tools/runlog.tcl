# ngspice log screen

package provide runlog 1.0

namespace eval runlog {
    # A failed operating point falls back to a transient one without an error,
    # and leaves latches undefined, so the log is screened for every sign of it.
    variable forbidden {
        {singular matrix}
        {Transient op started}
        {Transient op failed}
        {iteration limit}
        {Timestep too small}
        {timestep too small}
        {source stepping failed}
        {Error:}
        {ERROR}
    }
}

# Fail on a missing log or on any forbidden line
proc runlog::check {path} {
    variable forbidden
    if {![file readable $path]} {
        error "runlog: no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "runlog: empty log $path"
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach phrase $forbidden {
            if {[string first $phrase $line] >= 0} {
                error "runlog: $path line $number: [string trim $line]"
            }
        }
    }
    return $number
}
