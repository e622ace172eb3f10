# Swept-figure tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools rfmeas.tcl]

test least-middle {least value and its frequency inside the sweep} -body {
    rfmeas::worst_min_at {3.0 -1.5 2.0 4.0} {1e8 1e9 1e10 2e10}
} -result {-1.5 1000000000.0}

test least-first {least value at the start of the sweep} -body {
    rfmeas::worst_min_at {-2.0 1.0 3.0} {1.0 2.0 3.0}
} -result {-2.0 1.0}

test least-last {the same values in the other order put the least at the end} -body {
    rfmeas::worst_min_at {3.0 1.0 -2.0} {1.0 2.0 3.0}
} -result {-2.0 3.0}

test least-tie {the first of equal least values is kept} -body {
    rfmeas::worst_min_at {5.0 0.5 0.5} {1.0 2.0 3.0}
} -result {0.5 2.0}

test least-length {a scale of another length is an error} -body {
    rfmeas::worst_min_at {1.0 2.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*2 points, its scale 3}

test least-nan {a NaN in the sweep is an error, never skipped} -body {
    rfmeas::worst_min_at {1.0 nan 2.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*not a finite number*}

test least-empty {an empty sweep is an error} -body {
    rfmeas::worst_min_at {} {}
} -returnCodes error -match glob -result {*is empty}

cleanupTests
