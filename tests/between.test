# Setup and hold between Liberty points tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/tgff_liberty.tcl
set cases tests/cases/between

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's models cannot be read"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set typical {name tt process tt vdd 1.8 temp 25}
set flop [arcs::load cells/tgff_1/tgff_1.arcs tgff_1]

# Round a list of numbers for comparison
proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# Make one row of the judge from a reading and a simulated figure in ns
proc row {name reading simulated {captured 1}} {
    return [dict create name $name clock 0.2 data 0.3 reading $reading simulated $simulated captured $captured]
}

# Points between index points

test between-midpoints {the midpoints of an index are the geometric means of its neighbours} -body {
    rounded [between::midpoints {0.01 0.04 0.16}]
} -result {0.02 0.08}

test between-midpoints-one {an index of one point has no midpoint} -body {
    between::midpoints {0.15}
} -returnCodes error -result {an index of 1 points has no midpoint}

test between-midpoints-falling {an index that does not rise is refused} -body {
    between::midpoints {0.01 0.15 0.04}
} -returnCodes error -result {the index '0.01, 0.15, 0.04' is not a rising list of positive slews}

test between-midpoints-zero {an index with a slew of 0 is refused} -body {
    between::midpoints {0 0.15}
} -returnCodes error -result {the index '0, 0.15' is not a rising list of positive slews}

test between-points {a 2 by 2 table has five points between its index points, by clock slew and then data slew} -body {
    # Both midpoints are 0.2 ns: the index points themselves are left out
    lmap point [between::points {0.1 0.4} {0.1 0.4}] {rounded $point}
} -result {{0.1 0.2} {0.2 0.1} {0.2 0.2} {0.2 0.4} {0.4 0.2}}

test between-points-extra {an extra point is added once, in its place} -body {
    lmap point [between::points {0.1 0.4} {0.1 0.4} {{0.3 0.3} {0.2 0.2}}] {rounded $point}
} -result {{0.1 0.2} {0.2 0.1} {0.2 0.2} {0.2 0.4} {0.3 0.3} {0.4 0.2}}

test between-points-outside {an extra point just past the table is refused} -body {
    between::points {0.1 0.4} {0.1 0.4} {{0.4001 0.3}}
} -returnCodes error -result {the point 0.4001, 0.3 ns lies outside the table}

test between-points-count {a 3 by 3 table has 17 points with the datasheet's point} -body {
    # Five slews along each axis with both midpoints, less the nine index points, and 0.5 ns of both
    llength [between::points {0.01 0.15 1.5} {0.01 0.15 1.5} [list $between::sheet_point]]
} -result 17

# Tables and readings

test between-tables {a flop's setup and hold tables are read with their indices} -body {
    set tables [between::tables $cases/flop.lib $flop]
    list [dict get $tables setup rise indices] [dict get $tables hold fall values]
} -result {{{0.1 0.4} {0.1 0.4}} {{-0.01 -0.02} {0.01 0.0}}}

test between-readings {a reading between all four points is their bilinear mean} -body {
    # At 0.2 ns of both slews, a third of the way along each: (4 * 0.01 + 2 * 0.04 + 2 * 0.02 + 0.08) / 9 for
    # rising data and (4 * 0.03 + 2 * 0.06 + 2 * 0.05 + 0.09) / 9 for falling data
    set tables [between::tables $cases/flop.lib $flop]
    dict map {name value} [dict get [between::readings $tables setup {{0.2 0.2}}] {0.2 0.2}] {format %.6f $value}
} -result {setup_rise 0.026667 setup_fall 0.047778}

test between-readings-order {swapping clock and data slew reads another value} -body {
    # At clock 0.1 ns and data 0.25 ns: half way from 0.01 to 0.04; at clock 0.25 and data 0.1: half way from 0.01 to 0.02
    set tables [between::tables $cases/flop.lib $flop]
    set readings [between::readings $tables setup {{0.1 0.25} {0.25 0.1}}]
    list [format %.4f [dict get $readings {0.1 0.25} setup_rise]] [format %.4f [dict get $readings {0.25 0.1} setup_rise]]
} -result {0.0250 0.0150}

test between-tables-missing {a flop without hold tables fails} -body {
    between::tables $cases/no_hold.lib $flop
} -returnCodes error -result "$cases/no_hold.lib: tgff_1 has no hold_rising rise and fall tables"

test between-tables-related {a hold table from another pin than the clock fails} -body {
    between::tables $cases/related.lib $flop
} -returnCodes error -result "$cases/related.lib: the hold_rising group of tgff_1 is on D from D, not on D from CLK"

test between-tables-garbled {a table with a garbled number fails} -body {
    between::tables $cases/garbled.lib $flop
} -returnCodes error -match glob -result {*garbled.lib line *: rise_constraint of setup_rising in tgff_1 has ' 0.08O0000000', which is no number}

test between-tables-no-file {a Liberty that is not there fails} -body {
    between::tables $cases/none.lib $flop
} -returnCodes error -result "cannot read the Liberty $cases/none.lib"

# Shortfall, in units of 5 % of the simulated figure or 2 ps

test between-shortfall-share-at {a reading 5 % under 100 ps is one unit short} -body {
    format %.4f [between::shortfall 0.095 0.1]
} -result 1.0000

test between-shortfall-share-past {a reading 5.1 % under 100 ps is past one unit} -body {
    format %.4f [between::shortfall 0.0949 0.1]
} -result 1.0200

test between-shortfall-floor-at {a reading 2 ps under 20 ps is one unit short, the floor being larger than 5 %} -body {
    format %.4f [between::shortfall 0.018 0.02]
} -result 1.0000

test between-shortfall-floor-past {a reading 2.1 ps under 20 ps is past one unit} -body {
    format %.4f [between::shortfall 0.0179 0.02]
} -result 1.0500

test between-shortfall-negative {a negative figure takes 5 % of its size} -body {
    format %.4f [between::shortfall -0.11 -0.1]
} -result 2.0000

test between-shortfall-above {a reading above the figure counts as none} -body {
    format %.4f [between::shortfall 0.12 0.1]
} -result 0.0000

test between-shortfall-passed {a reading that passed counts as none} -body {
    format %.4f [between::shortfall 0.12 ""]
} -result 0.0000

test between-judge-worst-last {the worst shortfall is kept when it comes last} -body {
    set verdict [between::judge [list [row setup_rise 0.095 0.1] [row hold_fall 0.094 0.1 0]]]
    list [format %.2f [dict get $verdict units]] [dict get $verdict where] [dict get $verdict misses]
} -result {1.20 {hold_fall at CLK 0.2 ns, D 0.3 ns} {{hold_fall at CLK 0.2 ns, D 0.3 ns}}}

test between-judge-worst-first {the worst shortfall is kept when it comes first} -body {
    set verdict [between::judge [list [row hold_fall 0.094 0.1] [row setup_rise 0.095 0.1]]]
    list [format %.2f [dict get $verdict units]] [dict get $verdict where] [llength [dict get $verdict misses]]
} -result {1.20 {hold_fall at CLK 0.2 ns, D 0.3 ns} 0}

test between-judge-none {points that all pass give no shortfall} -body {
    dict get [between::judge [list [row setup_rise 0.1 ""] [row setup_fall 0.2 ""]]] units
} -result 0.0

# Deck output

test between-results {a failed reading takes the searched figure, a passed one none} -body {
    set output "char: reference 0 1 2e-10\nbetween: place setup_rise 0 0 0\nchar: search setup_rise 0 3.5e-11 3.475e-11 1 0 0\nbetween: place setup_fall 0 1 1"
    set found [between::results tgff_1 $output setup {{0.5 {}}}]
    list [format %.4f [dict get $found 0 setup_rise simulated]] [dict get $found 0 setup_rise captured] \
        [dict get $found 0 setup_fall simulated] [dict get $found 0 setup_fall captured]
} -result {0.0350 0 {} 1}

test between-results-missing {a deck that lost a placement fails} -body {
    between::results tgff_1 "between: place setup_rise 0 1 1" setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: no setup_fall placement for data slew 1 of 1}

test between-results-twice {a placement reported twice fails} -body {
    between::results tgff_1 "between: place setup_rise 0 1 1\nbetween: place setup_rise 0 1 1" setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: placement line 'between: place setup_rise 0 1 1' comes twice}

test between-results-garbled {a placement that ngspice left unset fails} -body {
    between::results tgff_1 "between: place setup_rise 0 \$placed 1" setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: placement line 'between: place setup_rise 0 $placed 1' cannot be read}

test between-results-other-kind {a hold placement in a setup deck fails} -body {
    between::results tgff_1 "between: place hold_rise 0 1 1" setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: placement line 'between: place hold_rise 0 1 1' cannot be read}

test between-results-no-search {a failed reading without its search fails} -body {
    between::results tgff_1 "between: place setup_rise 0 0 1\nbetween: place setup_fall 0 1 1" setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: the setup_rise reading failed at data slew 1 of 1, but no search followed}

test between-results-extra-search {a passed reading with a search fails} -body {
    set output "between: place setup_rise 0 1 1\nchar: search setup_rise 0 3.5e-11 3.475e-11 1 0 0\nbetween: place setup_fall 0 1 1"
    between::results tgff_1 $output setup {{0.5 {}}}
} -returnCodes error -result {tgff_1: the setup_rise reading passed at data slew 1 of 1, yet a search followed}

test between-results-dead {a deck whose reference never captured fails, naming the cell} -body {
    between::results tgff_1 "char: never 0 0 1 0.002" setup {{0.5 {}}}
} -returnCodes error -match glob -result {tgff_1: the output stays at *}

test between-deck-placement {the deck places each data edge at its reading and searches above it} -body {
    set text [between::deck $flop $typical {"* models"} build/extracted/tgff_1.spice {D CLK Q VPWR VGND VPB VNB} \
        setup 0.5 {{0.5 {setup_rise 0.0198 setup_fall 0.0765}}} 0.008]
    list [regexp -all {set x = "1.98e-11"} $text] [regexp -all {set x = "7.65e-11"} $text] \
        [regexp -all {let t = 7.65e-11 \+ 6.4e-11} $text] [regexp -all {alter v_leave td=\$&t} $text]
} -result {1 1 1 0}

# Command errors

test between-no-corner {the command fails when signoff gives no corner} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set env(SIGNOFF_NETLIST) build/extracted/tgff_1.spice
    set env(SIGNOFF_DIR) [file join $scratch corner]
    set code [catch {between::main {}} message]
    array unset env SIGNOFF_*
    array set env $saved
    list $code $message
} -result {1 {SIGNOFF_CORNER is not set}}

test between-no-liberty {the command fails when the corner's Liberty is missing} -body {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST build/extracted/tgff_1.spice SIGNOFF_DIR [file join $scratch liberty] SIGNOFF_CORNER tt \
        SIGNOFF_PROCESS nokit SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 SIGNOFF_HEADER [file join $scratch header.spice]]
    set code [catch {between::main {}} message]
    array unset env SIGNOFF_*
    array set env $saved
    list $code $message
} -result {1 {cannot read the Liberty liberty/tilqa_nokit_025C_1v80.lib}}

test between-bad-option {an unknown option fails} -body {
    between::main {--libery x.lib}
} -returnCodes error -result {usage: tgff_liberty.tcl ?--liberty FILE? ?--jobs N?}

# One figure against a sweep of the data edge in a deck written apart from the bench
test between-sweep {at 0.5 ns of both slews, the bench's setup for rising data agrees with a 1 ps sweep within 3 ps} -body {
    set netlist [file normalize build/extracted/tgff_1.spice]
    if {![file readable $netlist]} {
        error "no extracted tgff_1 netlist: run make extracted first"
    }

    # Read the first release's tables at this point, 19.8 ps and 76.5 ps, which lie below the cell's needs
    set models [kit::model_lines $library tt]
    set ports [deck::ports $netlist tgff_1]
    set entries {{0.5 {setup_rise 0.0198 setup_fall 0.0765}}}
    set path [file join $scratch bench.sp]
    set channel [open $path w]
    puts -nonewline $channel [between::deck $flop $typical $models $netlist $ports setup 0.5 $entries 0.008]
    close $channel
    puts "between: running the bench deck at 0.5 ns"
    catch {exec ngspice -b $path 2>@1} output
    kit::check_log $output $path $deck::last_line
    set found [between::results tgff_1 $output setup $entries]
    set bench [dict get $found 0 setup_rise simulated]
    set falling [dict get $found 0 setup_fall simulated]

    # Sweep the rising data edge from 10 ps under the bench's figure
    set channel [open $cases/tgff_1_setup_mid.sp]
    set lines [split [read $channel] \n]
    close $channel
    set start [format %.4g [expr {($bench - 0.010) * 1e-9}]]
    set text [string map [list @START@ $start @COUNT@ 21] [join [concat [lrange $lines 0 0] $models \
        [list ".include $netlist"] [lrange $lines 1 end]] \n]]
    set path [file join $scratch sweep.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "between: running the sweep deck at 0.5 ns"
    catch {exec ngspice -b $path 2>@1} output
    regexp -line {^reference\s*=\s*(\S+)} $output -> reference
    set passing {}
    foreach {- setup delay level} [regexp -all -line -inline {^sweep (\S+) (\S+) (\S+)$} $output] {
        lappend passing [expr {$delay ne "none" && $delay <= 1.1 * $reference && $level > 1.62}]
    }
    if {[llength $passing] != 21 || [lindex $passing 0] || ![lindex $passing end]} {
        error "the sweep does not cross the boundary: $passing"
    }
    set boundary [expr {$start + ([string last 0 [join $passing ""]] + 1) * 1e-12}]
    puts [format "between: tgff_1 setup for rising data at 0.5 ns: bench %.2f ps, sweep %.1f ps, falling data %.1f ps" \
        [expr {$bench * 1000}] [expr {$boundary * 1e12}] [expr {$falling * 1000}]]

    # Both readings lie far below, so Q misses D at each; rising and falling data differ by more than twice
    # the tolerance, so a swap cannot pass
    list [expr {abs($bench * 1e-9 - $boundary) <= 3e-12}] [expr {abs($falling - $bench) > 0.006}] \
        [dict get $found 0 setup_rise captured] [dict get $found 0 setup_fall captured]
} -result {1 1 0 0}

cd $root
file delete -force $scratch
tcltest::cleanupTests
