# Extraction match tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools extmatch.tcl]
source $script
set cases [file join $here cases]

# Compare two case files quietly and give the number of failures
proc failures {first second args} {
    set abs_farads 0.5e-15
    set rel_fraction 0.01
    foreach {name value} $args {
        set $name $value
    }
    set extmatch::output [open /dev/null w]
    try {
        set count [extmatch::compare [file join $::cases $first] [file join $::cases $second] \
            $abs_farads $rel_fraction]
    } finally {
        close $extmatch::output
        set extmatch::output stdout
    }
    return $count
}

# Run the script as a command and give its exit code and output
proc run {args} {
    set pipe [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Numbers

test extmatch-value-suffixes {SPICE scales and a farad unit are read} -body {
    set values {}
    foreach text {0.5f 0.02p 3000a 1.6e-16 2pF 2meg 0} {
        lappend values [format %.4g [extmatch::value $text test]]
    }
    set values
} -result {5e-16 2e-14 3e-15 1.6e-16 2e-12 2e+06 0}

test extmatch-value-garbled {a value with two points is refused} -body {
    extmatch::value 12.0.3f test
} -returnCodes error -match glob -result {*not a number*}

# Reading

test extmatch-read-continuation {a continuation line joins its device} -body {
    set netlist [extmatch::read_netlist [file join $cases extmatch_magic.spice]]
    lassign [lindex [dict get $netlist devices] 0] model nets values
    list [dict get $netlist ports] $model $nets [dict get $values as] [dict get $values m]
} -result {{in out vb vss} sky130_fd_pr__nfet_01v8 {out vb in vss} 0.58 2.0}

test extmatch-net-caps {each net sums every capacitor that touches it} -body {
    set netlist [extmatch::read_netlist [file join $cases extmatch_magic.spice]]
    set totals [extmatch::net_caps $netlist]
    set result {}
    foreach net {in out vb vss tail} {
        lappend result $net [format %.4g [expr {[dict get $totals $net] * 1e15}]]
    }
    set result
} -result {in 20.5 out 12.5 vb 3 vss 36.25 tail 1.25}

test extmatch-truncated {a netlist cut short fails} -body {
    extmatch::read_netlist [file join $cases extmatch_truncated.spice]
} -returnCodes error -match glob -result {*no .ends*}

test extmatch-garbled {a garbled capacitor value fails and names its line} -body {
    extmatch::read_netlist [file join $cases extmatch_garbled.spice]
} -returnCodes error -match glob -result {*line 10: capacitance is not a number*}

test extmatch-missing-file {a missing netlist fails} -body {
    extmatch::read_netlist [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no netlist at*}

# Comparison

test extmatch-pair-matches {Magic's merged netlist matches the same cell written otherwise} -body {
    failures extmatch_magic.spice extmatch_signoff.spice
} -result 0

test extmatch-fingers-merged {M=2 matches two fingers listed apart, one turned round} -body {
    failures extmatch_magic.spice extmatch_fingers.spice
} -result 0

test extmatch-finger-lost {one finger against M=2 fails} -body {
    failures extmatch_magic.spice extmatch_one_finger.spice
} -result 1

test extmatch-cap-double {a capacitor at twice its value fails on both of its nets} -body {
    failures extmatch_magic.spice extmatch_cap_double.spice
} -result 2

test extmatch-cap-double-tolerance {a wider tolerance from the caller lets the same pair pass} -body {
    failures extmatch_magic.spice extmatch_cap_double.spice abs_farads 13e-15
} -result 0

test extmatch-missing-net {a missing net fails, with its two resistors and its capacitance on VSS} -body {
    failures extmatch_magic.spice extmatch_missing_net.spice
} -result 4

test extmatch-unlabelled-paired {an unlabelled net is paired with its named net by its devices} -body {
    failures extmatch_unlabelled.spice extmatch_signoff.spice
} -result 0

test extmatch-unlabelled-stray {an unlabelled net in one netlist alone passes below the tolerance} -body {
    list [failures extmatch_stray.spice extmatch_signoff.spice] \
        [failures extmatch_stray.spice extmatch_signoff.spice abs_farads 0.05e-15]
} -result {0 1}

# Command line

test extmatch-exit-match {a match exits 0 and prints the worst differences} -body {
    lassign [run [file join $cases extmatch_magic.spice] [file join $cases extmatch_fingers.spice]] code output
    list $code [regexp {worst absolute difference: 0.0000 fF} $output] [regexp {extmatch: match} $output]
} -result {0 1 1}

test extmatch-exit-differ {a capacitor off by a factor of 2 exits 1 and names the net} -body {
    lassign [run [file join $cases extmatch_magic.spice] [file join $cases extmatch_cap_double.spice]] code output
    list $code [regexp {FAIL net out: 12.5000 fF / 24.5000 fF} $output]
} -result {1 1}

test extmatch-exit-truncated {a truncated netlist exits 2} -body {
    lassign [run [file join $cases extmatch_truncated.spice] [file join $cases extmatch_signoff.spice]] code output
    list $code [string match {*no .ends*} $output]
} -result {2 1}

test extmatch-exit-usage {a single netlist exits 2} -body {
    lindex [run [file join $cases extmatch_magic.spice]] 0
} -result 2

cleanupTests
