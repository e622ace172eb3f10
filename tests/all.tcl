# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own tclsh and read its tcltest summary
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set pipe [open |[list [info nameofexecutable] $path -verbose pbe 2>@1] r]
    set summary {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed file_skipped file_failed]} {
            set summary [list $file_passed $file_skipped $file_failed]
        }
    }
    set status [catch {close $pipe} message]

    # A file that stops early, or a test that cannot run, counts as a failure
    if {![llength $summary]} {
        puts "$name: stopped without a summary ($message)"
        incr failed
        continue
    }
    lassign $summary file_passed file_skipped file_failed
    if {$file_skipped > 0} {
        puts "$name: $file_skipped skipped, counted as failed"
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
    if {$status && $file_failed == 0 && $file_skipped == 0} {
        puts "$name: exited with an error ($message)"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
