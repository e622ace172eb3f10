# Windowed isolation and peak tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools rfmeas.tcl]

set pi [expr {acos(-1.0)}]

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

# Build a 2 GHz tone at the antenna and a leak whose isolation steps from
# first_db to second_db at 40 ns, sampled every 5 ps to 80 ns
proc isolation_case {first_db second_db} {
    set freq 2e9
    set times {}
    set antenna {}
    set leak {}
    for {set k 0} {$k <= 16000} {incr k} {
        set time [expr {$k * 5e-12}]
        set loss [expr {$time < 40e-9 ? $first_db : $second_db}]
        lappend times $time
        lappend antenna [expr {6.3 * sin(2.0 * $::pi * $freq * $time)}]
        lappend leak [expr {6.3 * pow(10.0, -$loss / 20.0) * sin(2.0 * $::pi * $freq * $time + 0.4)}]
    }
    return [list $times $antenna $leak]
}

# Windowed isolation

test window-isolation-known {20 ns windows read 20 dB, then 26 dB, from the window start} -body {
    lassign [isolation_case 20.0 26.0] times antenna leak
    set windows [rfmeas::window_isolation $times $antenna $leak 2e9 0.0 80e-9 20e-9]
    list [llength $windows] \
        [close_to [lindex $windows 0 0] 0.0 1e-15] [close_to [lindex $windows 3 0] 60e-9 1e-15] \
        [close_to [lindex $windows 0 1] 20.0 0.01] [close_to [lindex $windows 1 1] 20.0 0.01] \
        [close_to [lindex $windows 2 1] 26.0 0.01] [close_to [lindex $windows 3 1] 26.0 0.01]
} -result {4 ok ok ok ok ok ok}

test window-isolation-least {the least window is found in both orders} -body {
    set least {}
    foreach {first second} {18.0 30.0 30.0 18.0} {
        lassign [isolation_case $first $second] times antenna leak
        set windows [rfmeas::window_isolation $times $antenna $leak 2e9 0.0 80e-9 20e-9]
        set starts {}
        set values {}
        foreach window $windows {
            lassign $window start value
            lappend starts $start
            lappend values $value
        }
        lassign [rfmeas::worst_min_at $values $starts] value start
        lappend least [close_to $value 18.0 0.01] [expr {round($start * 1e9)}]
    }
    set least
} -result {ok 0 ok 40}

test window-isolation-partial {a span that is not a whole number of windows fails} -body {
    lassign [isolation_case 20.0 20.0] times antenna leak
    rfmeas::window_isolation $times $antenna $leak 2e9 0.0 70e-9 20e-9
} -returnCodes error -match glob -result {*not a whole number*}

test window-isolation-outside {a window past the data fails} -body {
    lassign [isolation_case 20.0 20.0] times antenna leak
    rfmeas::window_isolation $times $antenna $leak 2e9 40e-9 100e-9 20e-9
} -returnCodes error -match glob -result {*outside the data*}

test window-isolation-garbled {a garbled sample, a short column or a silent output fails} -body {
    lassign [isolation_case 20.0 20.0] times antenna leak
    set silent [lrepeat [llength $times] 0.0]
    list [catch {rfmeas::window_isolation $times [lreplace $antenna 100 100 1.2.3] $leak 2e9 0.0 80e-9 20e-9}] \
         [catch {rfmeas::window_isolation $times $antenna [lrange $leak 0 999] 2e9 0.0 80e-9 20e-9}] \
         [catch {rfmeas::window_isolation $times $antenna $silent 2e9 0.0 80e-9 20e-9}] \
         [catch {rfmeas::window_isolation $times $antenna $leak 2e9 0.0 80e-9 0.0}]
} -result {1 1 1 1}

# Peak excursion

set peak_times {0.0 1e-9 2e-9 3e-9 4e-9}
set peak_low {0.1 -0.42 0.3 0.05 0.0}
set peak_high {0.0 0.2 -0.21 0.84 0.1}

test peak-known {the largest magnitude, its time and its signal, in both orders} -body {
    set first [rfmeas::peak_excursion $peak_times [list [list LNA_P $peak_low] [list LNA_N $peak_high]]]
    set second [rfmeas::peak_excursion $peak_times [list [list LNA_N $peak_high] [list LNA_P $peak_low]]]
    list [close_to [lindex $first 0] 0.84 1e-12] [close_to [lindex $first 1] 3e-9 1e-18] [lindex $first 2] \
         [close_to [lindex $second 0] 0.84 1e-12] [lindex $second 2]
} -result {ok ok LNA_N ok LNA_N}

test peak-negative {a negative excursion counts by its magnitude} -body {
    lassign [rfmeas::peak_excursion $peak_times [list [list LNA_P $peak_low]]] peak time label
    list [close_to $peak 0.42 1e-12] [close_to $time 1e-9 1e-18] $label
} -result {ok ok LNA_P}

test peak-garbled {no signals, a garbled sample or a short column fails} -body {
    list [catch {rfmeas::peak_excursion $peak_times {}}] \
         [catch {rfmeas::peak_excursion $peak_times [list [list LNA_P [lreplace $peak_low 2 2 nan]]]}] \
         [catch {rfmeas::peak_excursion $peak_times [list [list LNA_P [lrange $peak_low 0 2]]]}] \
         [catch {rfmeas::peak_excursion $peak_times [list LNA_P]}]
} -result {1 1 1 1}

cleanupTests
