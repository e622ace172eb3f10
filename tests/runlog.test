# runlog tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools runlog.tcl]
set cases [file join $here cases]

test runlog-clean {a clean log passes and counts its lines} -body {
    runlog::check [file join $cases log_clean.txt]
} -result 6

test runlog-singular {a singular matrix fails and names the line} -body {
    runlog::check [file join $cases log_singular.txt]
} -returnCodes error -match glob -result {*line 3: Warning: singular matrix*}

test runlog-tranop {a transient operating point fails} -body {
    runlog::check [file join $cases log_tranop.txt]
} -returnCodes error -match glob -result {*source stepping failed*}

test runlog-missing {a missing log fails} -body {
    runlog::check [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {runlog: no log at*}

cleanupTests
