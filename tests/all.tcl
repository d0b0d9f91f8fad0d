# Unit test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Run each test file in its own interpreter
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "running $name"
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        incr passed $ok
        incr failed $bad
        if {$skipped > 0} {
            incr failed $skipped
            lappend broken "$name skipped $skipped"
        }
        if {$code != 0 && $bad == 0} {
            incr failed
            lappend broken "$name exited with an error"
        }
    } else {
        incr failed
        lappend broken "$name gave no summary"
    }
}

foreach line $broken {
    puts "FAIL: $line"
}
puts "unit tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
