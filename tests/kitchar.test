# Kit flop bench tests

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure -verbose pe {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/kitchar.tcl

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    exit 1
}

# Clock-to-output ratio bounds
foreach {name ours kit expected} {
    low-at 0.7 1.0 ""
    low-past 0.69 1.0 fault
    high-at 1.4 1.0 ""
    high-past 1.41 1.0 fault
} {
    test kitchar-delay-$name "a clock-to-Q of $ours against $kit ns is judged '$expected'" -body {
        kitchar::judge delay $ours $kit
    } -result $expected
}

# Setup and hold at the middle point: more than 30 % and more than 100 ps apart
foreach {name ours kit middle expected} {
    margin-at 0.3 0.2 1 ""
    both-past 0.32 0.2 1 fault
    both-past-swapped 0.2 0.32 1 fault
    share-past 0.66 0.5 1 fault
    share-within 0.61 0.5 1 ""
    share-within-swapped 0.5 0.61 1 ""
    away-from-middle 0.32 0.2 0 ""
} {
    test kitchar-constraint-$name "a setup of $ours against $kit ns (middle $middle) is judged '$expected'" -body {
        kitchar::judge constraint $ours $kit $middle
    } -result $expected
}

# The kit's tables
test kitchar-kit-tables {the kit's dfxtp_1 tables read at their own points} -body {
    puts "kitchar: reading the kit's typical Liberty"
    set tables [libread::timing_tables [file join $env(PDK_ROOT) $kitchar::kit_library] sky130_fd_sc_hd__dfxtp_1 {rising_edge setup_rising hold_rising}]
    list [kitchar::at [dict get $tables setup_rising rise] 0.5 0.5] [kitchar::at [dict get $tables hold_rising fall] 1.5 0.01] \
        [kitchar::at [dict get $tables rising_edge rise] 0.01 0.0005]
} -result {0.0837871 0.1409486 0.2692208}

test kitchar-kit-point {a point that the kit's table lacks is an error} -body {
    set tables [libread::timing_tables [file join $env(PDK_ROOT) $kitchar::kit_library] sky130_fd_sc_hd__dfxtp_1 {rising_edge setup_rising hold_rising}]
    kitchar::at [dict get $tables setup_rising rise] 0.15 0.5
} -returnCodes error -result {the kit table has no point at 0.15 0.5}

test kitchar-kit-missing {a kit cell without setup and hold tables is refused} -body {
    libread::timing_tables [file join $env(PDK_ROOT) $kitchar::kit_library] sky130_fd_sc_hd__inv_1 {rising_edge setup_rising hold_rising}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 has no rising_edge rise and fall tables}

tcltest::cleanupTests
