# Datasheet tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/datasheet.tcl
set cases tests/cases/datasheet
set library [libread::load $cases/cases.lib]
set kit_tt [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set libraries [dict create tt [libread::load liberty/tilqa_tt_025C_1v80.lib] ss [libread::load liberty/tilqa_ss_100C_1v60.lib]]
set kit_libraries [dict create tt [libread::load $kit_tt] \
    ss [libread::load [file join [file dirname $kit_tt] sky130_fd_sc_hd__ss_100C_1v60.lib]]]

# Read one table of a case cell's output
proc case_table {cell kind {related A}} {
    global library
    set body [dict get [libread::cell $library $cell] body]
    set output [lindex [libread::groups $body pin] end]
    foreach timing [libread::groups [lindex $output 1] timing] {
        if {[libread::attribute [lindex $timing 1] related_pin] eq $related} {
            return [libread::table $library [lindex [libread::groups [lindex $timing 1] $kind] 0] "$kind of $cell"]
        }
    }
    error "no $kind from $related in $cell"
}

# Round the numbers of a dict to 6 significant digits
proc rounded {values} {
    lmap value $values {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}
}

# Find one constraint table of the case flop
proc flop_table {pin type kind {number 0}} {
    global library
    set body [dict get [libread::cell $library case_flop] body]
    foreach candidate [libread::groups $body pin] {
        if {[lindex $candidate 0 0] ne $pin} {
            continue
        }
        set found [lmap timing [libread::groups [lindex $candidate 1] timing] {
            expr {[libread::attribute [lindex $timing 1] timing_type] eq $type ? $timing : [continue]}
        }]
        return [lindex [libread::groups [lindex $found $number 1] $kind] 0]
    }
    error "no $type $kind on $pin of case_flop"
}

# Interpolation

test datasheet-interpolate-inner {an inner point matches the hand calculation} -body {
    # Slew 0.125 ns is a quarter of the way from 0.1 to 0.2 and load 3.5 fF three quarters from 2 to 4 fF:
    # 0.12 + 0.75 * 0.04 = 0.15 and 0.17 + 0.75 * 0.06 = 0.215, then 0.15 + 0.25 * 0.065 = 0.16625
    format %.6f [libread::interpolate [case_table case_inv cell_rise] 0.125 0.0035]
} -result 0.166250

test datasheet-interpolate-grid {a grid point gives the table's own value} -body {
    libread::interpolate [case_table case_inv cell_rise] 0.2 0.004
} -result 0.23

test datasheet-interpolate-last {the last point of both indices lies in the table} -body {
    libread::interpolate [case_table case_inv cell_rise] 0.4 0.004
} -result 0.35

test datasheet-interpolate-first {the first point of both indices lies in the table} -body {
    libread::interpolate [case_table case_inv cell_rise] 0.1 0.001
} -result 0.1

test datasheet-interpolate-past-slew {a slew just past the last index point is refused} -body {
    libread::interpolate [case_table case_inv cell_rise] 0.4000001 0.002
} -returnCodes error -result {input slew 0.4 lies outside the table's 0.1 to 0.4}

test datasheet-interpolate-under-load {a load just under the first index point is refused} -body {
    libread::interpolate [case_table case_inv cell_rise] 0.2 0.000999
} -returnCodes error -result {load 0.000999 lies outside the table's 0.001 to 0.004}

# Arcs

test datasheet-slowest-first {the slower arc is kept when it comes first, with its own slew and energy} -body {
    rounded [dict get [sheet::timing $library [libread::cell $library case_order] 0.2 0.002] rise]
} -result {delay 0.3 slew 0.051 energy 0.0071 arc {A rises}}

test datasheet-slowest-last {the slower arc is kept when it comes last, with its own slew and energy} -body {
    rounded [dict get [sheet::timing $library [libread::cell $library case_order] 0.2 0.002] fall]
} -result {delay 0.4 slew 0.052 energy 0.0042 arc {B falls}}

test datasheet-slowest-swapped {the same arcs listed in the other order give the same choice} -body {
    set timing [sheet::timing $library [libread::cell $library case_order_swapped] 0.2 0.002]
    list [dict get $timing rise arc] [dict get $timing fall arc]
} -result {{A rises} {B falls}}

test datasheet-inverter-arcs {an inverter's rising output comes from its falling input} -body {
    set timing [sheet::timing $library [libread::cell $library case_inv] 0.2 0.004]
    rounded [list [dict get $timing rise arc] [dict get $timing rise delay] [dict get $timing fall arc] [dict get $timing fall delay]]
} -result {{A falls} 0.23 {A rises} 0.17}

test datasheet-arc-condition {a condition is named with the arc} -body {
    sheet::arc_name B positive_unate A fall
} -result {B falls (when A)}

test datasheet-arc-unknown-sense {an unknown timing sense is an error} -body {
    sheet::arc_name A sideways "" rise
} -returnCodes error -result {timing sense 'sideways' of the arc from A is not read}

test datasheet-no-power {an arc without internal power fails, naming it} -body {
    sheet::figures $library case_no_power 0.2 0.002
} -returnCodes error -match glob -result "$cases/cases.lib line *: case_no_power/Y from A has no internal_power with a rise_power table"

# Tables over other variables

test datasheet-lookup-constraint {a setup table is read over clock slew, then data slew} -body {
    # Clock slew 0.3 ns is half way from 0.2 to 0.4 and data slew 0.15 ns half way from 0.1 to 0.2:
    # 0.5 * (0.03 + 0.05) + 0.5 * (0.01 + 0.02), halved, is 0.0275
    format %.6f [libread::lookup $library [flop_table D setup_rising rise_constraint] setup {related 0.3 constrained 0.15}]
} -result 0.027500

test datasheet-lookup-constraint-order {swapping the clock and data slews reads another value} -body {
    # Rows 0.1 and 0.2 ns, columns 0.2 and 0.4 ns: (0.07 + 0.11) / 2 and (0.05 + 0.09) / 2, then their mean
    format %.6f [libread::lookup $library [flop_table D setup_rising rise_constraint] setup {related 0.15 constrained 0.3}]
} -result 0.080000

test datasheet-lookup-pulse {a pulse width table of one variable is interpolated along it} -body {
    # 0.3 ns is half way from 0.2 to 0.4: (0.14 + 0.30) / 2
    format %.6f [libread::lookup $library [flop_table CLK min_pulse_width rise_constraint] pulse {related 0.3}]
} -result 0.220000

test datasheet-lookup-pulse-past {a clock slew just past the last index point is refused} -body {
    libread::lookup $library [flop_table CLK min_pulse_width rise_constraint] pulse {related 0.4000001}
} -returnCodes error -result {related of pulse 0.4 lies outside the table's 0.1 to 0.4}

test datasheet-lookup-pulse-rows {a table of one variable with two rows of values fails} -body {
    libread::lookup $library [flop_table CLK min_pulse_width fall_constraint] pulse {related 0.3}
} -returnCodes error -match glob -result {*cases.lib line *: pulse has 2 rows of values for 1}

test datasheet-lookup-unknown-variable {a table over a variable that is not read fails} -body {
    libread::lookup $library [flop_table CLK min_pulse_width rise_constraint 1] pulse {related 0.3}
} -returnCodes error -match glob -result {*: pulse is a table over 'input_voltage', which is not read}

test datasheet-lookup-missing-point {a table over a variable that the point lacks fails} -body {
    libread::lookup $library [flop_table D setup_rising rise_constraint] setup {related 0.3}
} -returnCodes error -match glob -result {*: setup is a table over 'constrained_pin_transition', but no constrained is given}

test datasheet-lookup-delay {a delay table gives the same value as the slew and load reader} -body {
    set group [lindex [libread::groups [lindex [libread::groups [lindex [libread::groups [dict get [libread::cell $library case_inv] body] pin] end 1] timing] 0 1] cell_rise] 0]
    format %.6f [libread::lookup $library $group delay {slew 0.125 load 0.0035}]
} -result 0.166250

# Flops

test datasheet-flop-kit {dfxtp_1's figures at its own middle points are the kit's table values} -body {
    set point [sheet::constraint_point [dict get $kit_libraries tt] sky130_fd_sc_hd__dfxtp_1]
    set middle [sheet::midpoint [dict get $kit_libraries tt] sky130_fd_sc_hd__dfxtp_1]
    set figures [sheet::figures [dict get $kit_libraries tt] sky130_fd_sc_hd__dfxtp_1 \
        [dict get $middle slew] [dict get $middle load] $point]
    set flop [dict get $figures flop]
    list $point [rounded [list [dict get $flop setup_rise] [dict get $flop setup_fall] [dict get $flop hold_rise] \
        [dict get $flop hold_fall] [dict get $flop pulse_high] [dict get $flop pulse_low]]] \
        [format %.4f [dict get $flop rise delay]] [dict get $flop clock] [dict get $flop data]
} -result {{related 0.5 constrained 0.5} {0.0837871 0.199754 -0.0602559 -0.140822 0.833333 0.833333} 0.3697 CLK D}

test datasheet-flop-case-no-output {a flop with no output fails, naming the cell} -body {
    sheet::flop_timing $library [libread::cell $library case_flop] 0.2 0.002 {related 0.2 constrained 0.2}
} -returnCodes error -match glob -result {*cases.lib: case_flop has 0 outputs, and a flop's sheet reads one}

test datasheet-flop-gated-clock {a flop clocked on an expression rather than one pin fails, naming the cell} -body {
    sheet::flop_timing $library [libread::cell $library case_flop_gated] 0.2 0.002 {related 0.2 constrained 0.2}
} -returnCodes error -match glob -result {*cases.lib line *: case_flop_gated is clocked on '(CLK&EN)' with the next state 'D', which is not one rising clock pin and one data pin}

test datasheet-flop-no-ff {an arc description with a flop fails against a cell without an ff group} -body {
    set description [dict create outputs Y functions {Y !A} state {} flop {node IQ inverse IQ_N clock CLK edge rise data D next D}]
    sheet::functions $library case_inv $description
} -returnCodes error -match glob -result {*cases.lib: case_inv has no ff group, but the arc description has a flop}

test datasheet-flop-clock-differs {an ff group clocked on another pin than the arc description's fails} -body {
    set description [dict create outputs Q functions {Q IQ} state {} flop {node IQ inverse IQ_N clock D edge rise data CLK next CLK}]
    sheet::functions [dict get $kit_libraries tt] sky130_fd_sc_hd__dfxtp_1 $description
} -returnCodes error -match glob -result {*the ff group of sky130_fd_sc_hd__dfxtp_1 (IQ IQ_N, CLK, D) differs from the arc description (IQ IQ_N, D, CLK)}

test datasheet-flop-matches {an ff group that matches the arc description is returned with the functions} -body {
    set description [dict create outputs Q functions {Q IQ} state {} flop {node IQ inverse IQ_N clock CLK edge rise data D next D}]
    dict get [sheet::functions [dict get $kit_libraries tt] sky130_fd_sc_hd__dfxtp_1 $description] flop
} -result {node IQ inverse IQ_N clock CLK edge rise data D next D}

# Leakage

test datasheet-leakage-cell {cell_leakage_power is taken when the cell has it} -body {
    rounded [sheet::leakage $library [libread::cell $library case_inv]]
} -result {value 1.5 source cell_leakage_power}

test datasheet-leakage-mean {without cell_leakage_power, the leakage_power groups are averaged} -body {
    rounded [sheet::leakage $library [libread::cell $library case_leak_mean]]
} -result {value 2.5 source {mean of 2 leakage_power groups}}

# Inputs that must fail

test datasheet-liberty-missing {a missing Liberty file fails, naming it} -body {
    libread::load $cases/nokit.lib
} -returnCodes error -result "cannot read the Liberty $cases/nokit.lib"

test datasheet-cell-missing {a cell missing from the Liberty fails, naming both} -body {
    sheet::figures $library nokit_inv_1 0.2 0.002
} -returnCodes error -result "$cases/cases.lib has no cell nokit_inv_1"

test datasheet-garbled-table {a table row short of a value fails, naming the table and its line} -body {
    sheet::figures $library case_garbled 0.2 0.002
} -returnCodes error -match glob -result "$cases/cases.lib line *: cell_rise of case_garbled/Y from A has 2 values in row 2 for 3 points of index_2"

test datasheet-load-first {a table whose first index is the load fails} -body {
    sheet::figures $library case_load_first 0.2 0.002
} -returnCodes error -match glob -result "*: cell_rise of case_load_first/Y from A is a table over 'total_output_net_capacitance' and 'input_net_transition', not input slew and load"

test datasheet-unclosed {a cell that does not close before the next one fails} -body {
    libread::cell [libread::load $cases/unclosed.lib] case_unclosed
} -returnCodes error -match glob -result "cell case_unclosed: $cases/unclosed.lib line *: a group does not close"

test datasheet-units {a Liberty in picoseconds fails} -body {
    libread::load $cases/picoseconds.lib
} -returnCodes error -result "$cases/picoseconds.lib gives time_unit as '1ps', not 1ns"

test datasheet-function-differs {a Liberty function that differs from the arc description fails} -body {
    sheet::functions [libread::load liberty/tilqa_tt_025C_1v80.lib] inv_1 {functions {Y A} outputs Y state {}}
} -returnCodes error -match glob -result "liberty/tilqa_tt_025C_1v80.lib line *: inv_1/Y has the function '(!A)', but the arc description gives 'A'"

test datasheet-pins-differ {a LEF pin missing from the Liberty fails} -body {
    sheet::check_pins {cell inv_1 size {pins {A {direction INPUT use SIGNAL} Y {direction OUTPUT use SIGNAL}}}
        figures {tt {ours {pins {A {direction input capacitance 0.003}}}}}}
} -returnCodes error -result {inv_1: the LEF pins A Y differ from the Liberty pins A}

test datasheet-pin-direction {a pin whose direction differs between LEF and Liberty fails} -body {
    sheet::check_pins {cell inv_1 size {pins {A {direction OUTPUT use SIGNAL}}}
        figures {tt {ours {pins {A {direction input capacitance 0.003}}}}}}
} -returnCodes error -result {inv_1: A is an input in the Liberty but OUTPUT in the LEF}

# Sizes

test datasheet-site {the site width is read from the site LEF} -body {
    sheet::site_width lef/tilqa12t.lef tilqa12t
} -result 0.460

test datasheet-size {inv_1 is three whole sites} -body {
    set size [sheet::size lef/inv_1.lef inv_1 tilqa12t 0.46]
    rounded [list [dict get $size sites] [dict get $size area]]
} -result {3 5.6304}

test datasheet-off-grid {a width one grid step past three sites fails} -body {
    sheet::size $cases/off_grid.lef wide_1 tilqa12t 0.46
} -returnCodes error -result {wide_1 is 1.385 um wide, which is not a whole number of 0.46 um sites}

test datasheet-other-site {a cell on another site fails} -body {
    sheet::size $cases/other_site.lef other_1 tilqa12t 0.46
} -returnCodes error -result "other_1 is on the site 'unithd' in $cases/other_site.lef, not tilqa12t"

# The point and the sheets

test datasheet-midpoint {the point is the one benches/compare.tcl takes for the same kit cell} -body {
    source benches/compare.tcl
    set ours [sheet::midpoint [dict get $kit_libraries tt] sky130_fd_sc_hd__inv_1]
    set theirs [compare::midpoint [compare::read_liberty $kit_tt] sky130_fd_sc_hd__inv_1]
    list [expr {[dict get $ours slew] == [dict get $theirs slew]}] [expr {[dict get $ours load] == [dict get $theirs load]}]
} -result {1 1}

test datasheet-no-liberty {a cell without Liberty says so and has no figures} -body {
    set text [sheet::document [sheet::entry fill_1 . [dict create] [dict create]]]
    list [string match "<!-- Generated by char/datasheet.tcl *" $text] \
        [string match "*fill_1 has no timing or power figures, because it has no logic and no signal pin*" $text] \
        [string match "*| figure | fill_1 tt*" $text]
} -result {1 1 0}

test datasheet-no-input {conb_1's sheet gives leakage and says it has no delay} -body {
    set text [sheet::document [sheet::entry conb_1 . $kit_libraries $libraries]]
    list [string match "*conb_1 has no input, so it has no delay*" $text] [string match "*delay, rising*" $text] \
        [string match "*| leakage (pW) |*" $text]
} -result {1 0 1}

# Liberty interpolation against the bench's direct simulation of the same netlist at the same point
test datasheet-inv-compare {inv_1's sheet delays lie within 5 % of doc/compare.md's ngspice run} -body {
    set channel [open doc/compare.md]
    set page [read $channel]
    close $channel
    if {![regexp -line {^\| inv_1 \| sky130_fd_sc_hd__inv_1 \| ([0-9.]+) \| ([0-9.]+) \|$} $page -> slew load]} {
        error "doc/compare.md gives no point for inv_1"
    }
    set section [string range $page [string first "### inv_1 beside" $page] end]
    foreach {edge label} {rise rising fall falling} {
        if {![regexp -line "^\\| delay, $label output \\(ps\\) \\| (\[0-9.\]+) \\|" $section -> bench($edge)]} {
            error "doc/compare.md gives no $label delay for inv_1"
        }
    }
    set entry [sheet::entry inv_1 . $kit_libraries $libraries]
    set rise [expr {[dict get $entry figures tt ours timing rise delay] * 1e3}]
    set fall [expr {[dict get $entry figures tt ours timing fall delay] * 1e3}]
    puts "datasheet: inv_1 at $slew ns, $load pF: sheet rise [format %.1f $rise] fall [format %.1f $fall] ps, bench rise $bench(rise) fall $bench(fall) ps"

    # The tables' points lie far apart here (0.04 to 0.15 ns, 8 to 30 fF), and a quadratic reading through the
    # neighbouring points moves the bilinear one by up to 3.6 %. Rise and fall differ by far more than twice 5 %,
    # so a swap or a factor of 2 cannot pass.
    list [expr {abs([dict get $entry slew] / $slew - 1) < 1e-5 && abs([dict get $entry load] / $load - 1) < 1e-5}] \
        [expr {abs($rise / $bench(rise) - 1) < 0.05}] \
        [expr {abs($fall / $bench(fall) - 1) < 0.05}] \
        [expr {abs($bench(rise) / $bench(fall) - 1) > 0.10}]
} -result {1 1 1 1}

# Pictures

test datasheet-tgff-compare {tgff_1's clock-to-Q in its sheet lies within 3 % of doc/compare.md's ngspice run} -body {
    set channel [open doc/compare.md]
    set page [read $channel]
    close $channel
    set section [string range $page [string first "## tgff_1 beside" $page] end]
    if {![regexp -line {^\| clock-to-Q, pin capacitance, energy \| ([0-9.]+) \| [0-9.]+ \| ([0-9.]+) \|} $section -> slew load]} {
        error "doc/compare.md gives no clock-to-Q point for tgff_1"
    }
    foreach {edge label} {rise rising fall falling} {
        if {![regexp -line "^\\| clock-to-Q, $label Q \\(ps\\) \\| (\[0-9.\]+) \\|" $section -> bench($edge)]} {
            error "doc/compare.md gives no $label clock-to-Q for tgff_1"
        }
    }
    set entry [sheet::entry tgff_1 . $kit_libraries $libraries]
    set rise [expr {[dict get $entry figures tt ours flop rise delay] * 1e3}]
    set fall [expr {[dict get $entry figures tt ours flop fall delay] * 1e3}]
    puts "datasheet: tgff_1 at $slew ns, $load pF: sheet rise [format %.1f $rise] fall [format %.1f $fall] ps, bench rise $bench(rise) fall $bench(fall) ps"

    # The point lies near the tables' own 0.15 ns and 8 fF, and the two Q edges differ by about 10 %,
    # so a swapped edge or a factor of 2 cannot pass.
    list [expr {abs([dict get $entry slew] / $slew - 1) < 1e-5 && abs([dict get $entry load] / $load - 1) < 1e-5}] \
        [expr {abs($rise / $bench(rise) - 1) < 0.03}] \
        [expr {abs($fall / $bench(fall) - 1) < 0.03}] \
        [expr {abs($bench(rise) / $bench(fall) - 1) > 0.06}]
} -result {1 1 1 1}

test datasheet-png-repeat {two drawings of inv_1 are byte for byte the same} -body {
    if {![file readable build/gds/inv_1.gds]} {
        error "no build/gds/inv_1.gds: run make views first"
    }
    foreach name {first second} {
        sheet::picture build/gds/inv_1.gds inv_1 [file join $scratch $name.png] 400
        set channel [open [file join $scratch $name.png] rb]
        set bytes($name) [read $channel]
        close $channel
    }
    binary scan [string range $bytes(first) 16 19] I width
    list [string range $bytes(first) 1 3] $width [string length $bytes(first)] [expr {$bytes(first) eq $bytes(second)}]
} -match glob -result {PNG 400 * 1}

test datasheet-png-no-gds {a missing GDS fails before KLayout runs} -body {
    sheet::picture build/gds/nokit_1.gds nokit_1 [file join $scratch none.png] 400
} -returnCodes error -result {nokit_1: cannot read the GDS build/gds/nokit_1.gds}

test datasheet-png-no-cell {a GDS without the named cell fails, naming it} -body {
    sheet::picture build/gds/inv_1.gds nokit_1 [file join $scratch none.png] 400
} -returnCodes error -match glob -result {nokit_1: KLayout failed to draw *: build/gds/inv_1.gds has no cell nokit_1*}

test datasheet-png-width {a width that is no whole number fails} -body {
    sheet::picture build/gds/inv_1.gds inv_1 [file join $scratch none.png] 4OO
} -returnCodes error -match glob -result {inv_1: KLayout failed to draw *: width '4OO' is not a whole number of pixels*}

test datasheet-unknown-cell {a cell with no datasheet row fails} -body {
    sheet::main nokit_1
} -returnCodes error -result {no datasheet is described for 'nokit_1'}

cd $root
file delete -force $scratch
tcltest::cleanupTests
