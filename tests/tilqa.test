# Tilqa command and report tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/report

# Run the command and return its exit code and output
proc tilqa {args} {
    set code [catch {exec [info nameofexecutable] tilqa/tilqa.tcl {*}$args 2>@1} output]
    if {$code} {
        set code [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc results {path} {
    package require json
    set channel [open $path]
    set data [json::json2dict [read $channel]]
    close $channel
    return $data
}

# Check
test check-library {the built library passes the tclsh checks} -body {
    lassign [tilqa check --only wells,edges,taps --results $scratch/all.json] code output
    set data [results $scratch/all.json]
    list $code [llength [dict get $data cells]] [dict get $data not_run] [lindex [split $output \n] end]
} -match glob -result {0 9 {pins grid} {tilqa check: 27 passed, 0 failed, 0 could not run; wrote *all.json}}

test check-one-cell {one cell is judged alone, against the library's tap} -body {
    lassign [tilqa check --only wells,taps --results $scratch/one.json build/gds/inv_1.gds build/lef/inv_1.lef] code output
    set data [results $scratch/one.json]
    list $code [dict get $data cells] [lmap result [dict get $data results] {dict get $result check}]
} -result {0 inv_1 {wells taps taps}}

test check-prints {each result is printed as it runs} -body {
    lassign [tilqa check --only wells --results $scratch/print.json build/gds/inv_1.gds build/lef/inv_1.lef] code output
    lindex [split $output \n] 1
} -result {PASS wells inv_1: n-well, nsdm and psdm match the logic profile at both side edges}

test check-missing-gds {a missing GDS is an error and fails the run} -body {
    lassign [tilqa check --only wells --results $scratch/missing.json $scratch/none.gds build/lef/inv_1.lef] code output
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {ERROR wells none: gds: missing file *none.gds}}

test check-missing-lef {a missing LEF stops the run} -body {
    lassign [tilqa check --only wells --results $scratch/nolef.json build/gds/inv_1.gds $scratch/none.lef] code output
    list $code $output
} -match glob -result {2 {tilqa: lef: missing file *none.lef}}

test check-no-macro {a GDS with no LEF macro is an error} -body {
    lassign [tilqa check --only wells --results $scratch/nomacro.json build/gds/inv_1.gds build/lef/tap_1.lef] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {ERROR wells inv_1: no LEF macro for inv_1 (from build/gds/inv_1.gds)}}

test check-two-rows {a cell two rows high fails every check asked while the others are judged} -body {
    set channel [open build/lef/inv_1.lef]
    set text [read $channel]
    close $channel
    set channel [open $scratch/inv_1.lef w]
    puts -nonewline $channel [string map {"SIZE 1.380 BY 4.080" "SIZE 1.380 BY 8.160"} $text]
    close $channel
    lassign [tilqa check --only wells,edges,grid,taps --results $scratch/rows.json build/gds/inv_1.gds $scratch/inv_1.lef \
        build/gds/maj3_1.gds build/lef/maj3_1.lef build/gds/tap_1.gds build/lef/tap_1.lef] code output
    set data [results $scratch/rows.json]
    set found [lmap result [dict get $data results] {
        expr {[dict get $result cell] eq "inv_1" ? [list [dict get $result check] [dict get $result status]] : [continue]}
    }]
    list $code $found [lsort -unique [lmap result [dict get $data results] {
        expr {[dict get $result cell] eq "inv_1" ? [continue] : [dict get $result status]}
    }]] [lsearch -inline [split $output \n] "FAIL wells inv_1:*"]
} -result {1 {{wells fail} {edges fail} {grid fail} {taps fail}} pass {FAIL wells inv_1: does not fit the tilqa12t site (height 8.16 um, template 4.08 um)}}

test check-missing-tap {a missing tap cell makes the taps check an error} -body {
    lassign [tilqa check --only taps --tap $scratch/none.gds build/lef/tap_1.lef --results $scratch/notap.json \
        build/gds/inv_1.gds build/lef/inv_1.lef] code output
    list $code [lindex [split $output \n] 1]
} -match glob -result {1 {ERROR taps inv_1: the tap cell given by --tap cannot be read: gds: missing file *none.gds}}

# Second tap cell, a renamed copy of tap_1
proc second_tap {} {
    global scratch
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the second tap cell cannot be written"
    }
    puts [exec $::env(PYTHON_EXE) tests/cases/tilqa/rename_cell.py build/gds/tap_1.gds $scratch/tap_2.gds tap_2]
    set channel [open build/lef/tap_1.lef]
    set text [read $channel]
    close $channel
    set channel [open $scratch/tap_2.lef w]
    puts -nonewline $channel [string map {tap_1 tap_2} $text]
    close $channel
    return [list $scratch/tap_2.gds $scratch/tap_2.lef]
}

test check-two-taps {two tap cells without --tap are an error for every cell, naming both} -body {
    lassign [second_tap] tap_gds tap_lef
    lassign [tilqa check --only taps --results $scratch/twotaps.json build/gds/inv_1.gds build/lef/inv_1.lef \
        build/gds/tap_1.gds build/lef/tap_1.lef $tap_gds $tap_lef] code output
    set data [results $scratch/twotaps.json]
    list $code [lsort [lmap result [dict get $data results] {list [dict get $result cell] [dict get $result status]}]] \
        [lindex [split $output \n] 1]
} -result {1 {{inv_1 error} {tap_1 error} {tap_2 error}} {ERROR taps inv_1: 2 tap cells are given (tap_1, tap_2); name the row's tap with --tap}}

test check-named-tap {with --tap, every cell given has one taps result} -body {
    lassign [second_tap] tap_gds tap_lef
    lassign [tilqa check --only taps --tap $tap_gds $tap_lef --results $scratch/namedtap.json \
        build/gds/inv_1.gds build/lef/inv_1.lef build/gds/tap_1.gds build/lef/tap_1.lef $tap_gds $tap_lef] code output
    set data [results $scratch/namedtap.json]
    list $code [lsort [lmap result [dict get $data results] {list [dict get $result cell] [dict get $result status]}]] \
        [string match "*serves as the tap*" [dict get [lindex [dict get $data results] 0] text]] \
        [lsearch -inline -glob [split $output \n] "PASS taps tap_1:*"]
} -result {0 {{inv_1 pass} {tap_1 pass} {tap_2 pass}} 1 {PASS taps tap_1: has 1 substrate and 1 n-well tap contacts; the row is judged with tap_2 as its tap}}

test check-tap-not-tap {a --tap cell that is not a tap cell is an error} -body {
    lassign [tilqa check --only taps --tap build/gds/inv_1.gds build/lef/inv_1.lef --results $scratch/nottap.json \
        build/gds/inv_1.gds build/lef/inv_1.lef] code output
    list $code [lindex [split $output \n] 1]
} -result {1 {ERROR taps inv_1: inv_1, given by --tap, is not a CORE WELLTAP cell}}

test check-template-elsewhere {a template copied alone to another folder is read} -body {
    file mkdir $scratch/library
    file copy -force tilqa/template.tcl $scratch/library/template.tcl
    lassign [tilqa check --template $scratch/library/template.tcl --only wells --results $scratch/elsewhere.json \
        build/gds/inv_1.gds build/lef/inv_1.lef] code output
    set data [results $scratch/elsewhere.json]
    list $code [expr {[dict get $data template] eq "$scratch/library/template.tcl"}] [llength [dict get $data results]]
} -result {0 1 1}

test check-json-numbers {nested pins figures read back as JSON numbers} -body {
    lassign [tilqa check --only pins --results $scratch/pins.json build/gds/inv_1.gds build/lef/inv_1.lef] code output
    set figures [dict get [lindex [dict get [results $scratch/pins.json] results] 0] figures]
    set crossing [lindex [dict get $figures crossings] 0]
    list $code [dict keys [dict get $figures free]] [string is integer -strict [dict get $figures free A]] \
        [lsort [dict keys $crossing]] [string is double -strict [dict get $crossing x]] \
        [llength [dict get $figures crossings]]
} -result {0 {A Y} 1 {pin reasons x y} 1 19}

test report-by-use {pins are grouped by USE, in sorted order} -body {
    source tilqa/report.tcl
    list [report::by_use {Q SIGNAL CLK CLOCK D SIGNAL}] [report::by_use {}]
} -result {{CLOCK: CLK; SIGNAL: D, Q} none}

# JSON form of figures
source tilqa/tilqa.tcl
test json-figures-nested {a nested figure becomes a JSON object and array} -body {
    json::write indented 0
    tilqa::json_figures [dict create free {A 2 B 3} crossings {{A 0.23 1.53 {mcon.1 li.3}} {A 0.23 1.87 {}}}]
} -result {{"free":{"A":2,"B":3},"crossings":[{"pin":"A","x":0.23,"y":1.53,"reasons":["mcon.1","li.3"]},{"pin":"A","x":0.23,"y":1.87,"reasons":[]}]}}

test json-figures-unknown {a figure with no known shape stops the write} -body {
    tilqa::json_figures [dict create colour red]
} -returnCodes error -result {no JSON form for figure 'colour'}

test json-figures-not-number {a number figure that is not a number stops the write} -body {
    tilqa::json_figures [dict create free {A two}]
} -returnCodes error -result {figure value 'two' is not a number}

test json-figures-short-crossing {a crossing without its reasons stops the write} -body {
    tilqa::json_figures [dict create crossings {{A 0.23 1.53}}]
} -returnCodes error -result {crossing 'A 0.23 1.53' is not {pin x y reasons}}

test check-unknown-check {an unknown check name stops the run} -body {
    tilqa check --only wells,colour
} -result {2 {tilqa: unknown check colour (known: wells, edges, taps, pins, grid)}}

test check-unknown-option {an unknown option stops the run} -body {
    tilqa check --colour red
} -result {2 {tilqa: unknown option --colour}}

test check-option-value {an option without its value stops the run} -body {
    tilqa check --tap build/gds/tap_1.gds
} -result {2 {tilqa: option --tap needs 2 value(s)}}

test check-other-file {a file that is neither GDS nor LEF stops the run} -body {
    tilqa check --only wells README.md
} -result {2 {tilqa: README.md is neither GDS nor LEF}}

test check-nokit {a template on a kit that is not here stops the run} -body {
    set template $scratch/nokit.tcl
    set channel [open tilqa/template.tcl]
    set text [read $channel]
    close $channel
    set channel [open $template w]
    puts $channel $text
    puts $channel {rename template::load template::load_kit
        proc template::load {} {template::load_kit -kit nokit}}
    close $channel
    tilqa check --template $template --only wells
} -result {2 {tilqa: techdata: kit nokit is not supported (sky130A only)}}

test command-usage {no command prints the usage} -body {
    lindex [tilqa] 0
} -result 2

# Report
test report-writes {the report gives each row check, flaw and coverage} -body {
    lassign [tilqa report --results $cases/results.json --signoff $cases/signoff.json --out $scratch/report.md \
        --run "the test run"] code output
    set channel [open $scratch/report.md]
    set lines [split [read $channel] \n]
    close $channel
    list $code \
        [lsearch -inline -glob $lines "| wells and taps *"] \
        [lsearch -inline -glob $lines "| LEF against layout *"] \
        [lsearch -inline -glob $lines "The abutment check laid*"] \
        [lsearch -inline -glob $lines "1 distinct*"] \
        [lsearch -inline -glob $lines "| tap_1 *"] \
        [lsearch -inline -glob $lines "| inv_1 | A *"] \
        [lsearch -inline -glob $lines "- Sign-off routed*"] \
        [lsearch -inline -glob $lines "| inv_1 | SIGNAL*"]
} -result [list 0 \
    {| wells and taps | drc: pass, 2 of 2 items passed<br>routed: open, 0 of 1 items passed | wells: fail, 1 of 2 cells passed<br>taps: pass, 2 of 2 cells passed | wells_overhang | caught by the command: FAIL wells inv_1 |} \
    {| LEF against layout | lef: fail, 0 of 1 items passed | none | lef_pin | not caught, lef passed |} \
    {The abutment check laid 9 side-by-side junctions. The library's 2 row cells, each either way round, give 16 ordered pairs, which are 10 distinct junctions, because a pair seen mirrored is the same junction.} \
    {1 distinct junction was not laid.} \
    {| tap_1 | fail | pass | not run |} \
    {| inv_1 | A | 1 | 2 | 2 |} \
    {- Sign-off routed, run, is open: no routed block yet.} \
    {| inv_1 | SIGNAL: A, Y | GROUND: VGND, VNB; POWER: VPB, VPWR |}]

test report-all-junctions {a run that lays every junction says so} -body {
    tilqa report --results $cases/results.json --signoff $cases/all_junctions.json --out $scratch/all.md --run test
    set channel [open $scratch/all.md]
    set text [read $channel]
    close $channel
    string match "*Every distinct junction was laid.*" $text
} -result 1

foreach {name results signoff pattern} {
    missing-results none.json signoff.json {report: missing Tilqa results tests/cases/report/none.json}
    missing-signoff results.json none.json {report: missing sign-off report tests/cases/report/none.json}
    garbled-signoff results.json garbled.json {report: tests/cases/report/garbled.json is not JSON*}
    no-checks results.json no_checks.json {report: tests/cases/report/no_checks.json has no 'checks' section}
    no-faults results.json no_faults.json {report: tests/cases/report/no_faults.json has no 'faults' check}
    bad-status bad_status.json signoff.json {report: tests/cases/report/bad_status.json: unknown status 'skipped'}
    swapped signoff.json results.json {report: tests/cases/report/signoff.json has no 'cells' section}
} {
    test report-$name "$name stops the report" -body {
        lassign [tilqa report --results $cases/$results --signoff $cases/$signoff --out $scratch/$name.md] code output
        list $code $output [file exists $scratch/$name.md]
    } -match glob -result [list 2 "tilqa: $pattern" 0]
}

set failed $tcltest::numTests(Failed)
file delete -force {*}[glob -nocomplain -directory $scratch *]
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
