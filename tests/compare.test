# Kit comparison tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/compare.tcl
set cases tests/cases/compare
set corner {name tt process tt vdd 1.8 temp 25}

# Read a case file
proc case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Round every number of a dict or list to 6 significant digits
proc rounded {values} {
    lmap value $values {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}
}

# Build an inverter pair at 0.12 ns and 0.01 pF, which gives a 0.2 ns ramp and 2 ns steps
proc inverter {} {
    compare::plan [dict create outputs {Y {!A}} slew 0.12 load 0.01 \
        ours {cell inv_1 netlist ours.spice ports {A Y VPWR VGND VPB VNB}} \
        kit {cell sky130_fd_sc_hd__inv_1 netlist kit.spice ports {A VGND VNB VPB VPWR Y}}]
}

# Mid point

test compare-middle-seven {the fourth of seven points is the middle} -body {
    compare::middle {1 2 3 4 5 6 7}
} -result 4

test compare-middle-even {an index of six points has no middle} -body {
    compare::middle {1 2 3 4 5 6}
} -returnCodes error -result {an index of 6 points has no middle point}

test compare-midpoint-seven {the kit cell's cell_rise table, not its cell_fall, gives the mid point} -body {
    compare::midpoint [compare::read_liberty $cases/kit.lib] case_seven
} -result {slew 0.1224740000 load 0.0095206200}

test compare-midpoint-untimed {a cell without cell_rise fails and borrows no later table} -body {
    compare::midpoint [compare::read_liberty $cases/kit.lib] case_untimed
} -returnCodes error -result {the kit cell case_untimed has no cell_rise table}

test compare-midpoint-absent {a cell missing from the kit Liberty fails} -body {
    compare::midpoint [compare::read_liberty $cases/kit.lib] nokit_inv_1
} -returnCodes error -result {the kit Liberty has no cell nokit_inv_1}

test compare-midpoint-even {a six-point table fails} -body {
    compare::midpoint [compare::read_liberty $cases/kit.lib] case_even
} -returnCodes error -result {an index of 6 points has no middle point}

test compare-midpoint-garbled {a garbled index fails} -body {
    compare::midpoint [compare::read_liberty $cases/kit.lib] case_garbled
} -returnCodes error -result {index_1 has '0.0x5', which is no number}

test compare-liberty-missing {a missing kit Liberty fails} -body {
    compare::read_liberty $cases/nokit.lib
} -returnCodes error -result "cannot read the kit Liberty $cases/nokit.lib"

test compare-liberty-units {a kit Liberty in picoseconds fails} -body {
    compare::read_liberty $cases/picoseconds.lib
} -returnCodes error -result "$cases/picoseconds.lib does not give its times in 1ns"

# Areas and ports

test compare-area {the named macro's SIZE gives the area} -body {
    rounded [char::lef_area $cases/cells.lef case_wide]
} -result {width 1.38 height 4.08 area 5.6304}

test compare-area-sizeless {a macro without SIZE fails} -body {
    char::lef_area $cases/cells.lef case_sizeless
} -returnCodes error -result "case_sizeless: the macro case_sizeless in $cases/cells.lef has no SIZE"

test compare-signals {the kit's own port order gives the same inputs} -body {
    compare::signals maj3_1 sky130_fd_sc_hd__maj3_1 {A B C X VPWR VGND VPB VNB} {A B C VGND VNB VPB VPWR X} X
} -result {A B C}

test compare-signals-supply {a kit cell without VNB fails} -body {
    compare::signals inv_1 sky130_fd_sc_hd__inv_1 {A Y VPWR VGND VPB VNB} {A VGND VPB VPWR Y} Y
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has no port VNB (ports: A VGND VPB VPWR Y)}

test compare-signals-differ {a kit cell with other signals fails} -body {
    compare::signals inv_1 sky130_fd_sc_hd__inv_1 {A Y VPWR VGND VPB VNB} {A B VGND VNB VPB VPWR Y} Y
} -returnCodes error -result {inv_1 has the signals A Y but sky130_fd_sc_hd__inv_1 has A B Y}

# Deck

test compare-deck-ports {each cell is placed with its own port order and supply} -body {
    set text [compare::deck [inverter] $corner {{* models}}]
    list [regexp -line {^xours ours_a ours_y vpwr_ours 0 vpwr_ours 0 inv_1$} $text] \
        [regexp -line {^xkit kit_a 0 0 vpwr_kit vpwr_kit kit_y sky130_fd_sc_hd__inv_1$} $text] \
        [regexp -all -line {^tran } $text] [regexp -all -line {^op$} $text]
} -result {1 1 1 2}

test compare-deck-tie {a cell without inputs gets one operating point and no transient} -body {
    set pair [compare::plan [dict create outputs {HI 1 LO 0} \
        ours {cell conb_1 netlist ours.spice ports {HI LO VPWR VGND VPB VNB}} \
        kit {cell sky130_fd_sc_hd__conb_1 netlist kit.spice ports {VGND VNB VPB VPWR HI LO}}]]
    set text [compare::deck $pair $corner {{* models}}]
    list [dict get $pair inputs] [regexp -all -line {^tran } $text] [regexp -all -line {^op$} $text]
} -result {{} 0 1}

# Result lines

test compare-results {an inverter's figures match the hand sums} -body {
    # Ours, fall at step 1 (input at 50 % at 2.1 ns): delay 2.15 - 2.1 = 0.05 ns, slew 0.04 ns
    # Ours, rise at step 2 (4.1 ns): delay 0.07 ns, slew 0.06 ns, capacitance 4.5 fC / 1.8 V = 0.0025 pF
    # Ours, rise energy: -1.8 V (-22 fC + 0.1 nA x 2 ns) - 0.01 pF x (1.8 V)^2 = 39.59964 - 32.4 = 7.19964 fJ
    # Ours, leakage: (0.1 + 0.3) nA x 1.8 V / 2 = 0.36 nW
    set figures [compare::results [inverter] $corner [case inverter.txt]]
    set result {}
    foreach side {ours kit} {
        set entry [dict get $figures $side]
        lappend result $side {*}[rounded [list [dict get $entry rise delay] [dict get $entry rise slew] [dict get $entry rise energy] \
            [dict get $entry fall delay] [dict get $entry fall slew] [dict get $entry fall energy] \
            [dict get $entry capacitance] [dict get $entry leakage]]]
    }
    set result
} -result {ours 0.07 0.06 0.00719964 0.05 0.04 0.00359964 0.0025 0.36 kit 0.1 0.1 0.0395999 0.06 0.06 0.00539993 0.00166667 0.018}

test compare-results-garbled {a result that ngspice could not measure fails} -body {
    compare::results [inverter] $corner [case garbled.txt]
} -returnCodes error -result {ngspice line 'compare: ours event 1 4.17e-9 $&oa1 4.2e-9 -2.2e-14 -4.5e-15 -1e-10 1.8' has '$&oa1', which is no number}

test compare-results-nan {a nan result fails} -body {
    compare::results [inverter] $corner [case nan.txt]
} -returnCodes error -result {ngspice line 'compare: kit event 1 4.2e-9 4.15e-9 4.25e-9 -4e-14 -2.7e-15 nan 1.79' has 'nan', which is no number}

test compare-results-short {a result line one field short fails} -body {
    compare::results [inverter] $corner [case short.txt]
} -returnCodes error -result {ngspice line 'compare: ours event 0 2.15e-9 2.18e-9 2.14e-9 -2e-15 3.6e-15 -1e-10' has 7 fields, expected 8}

test compare-results-missing {a missing leakage line fails} -body {
    compare::results [inverter] $corner [case missing.txt]
} -returnCodes error -result {ngspice gave no line for index 1 of 'kit leak'}

test compare-results-twice {a result line given twice fails} -body {
    compare::results [inverter] $corner [case twice.txt]
} -returnCodes error -result {ngspice gave index 0 of 'ours event' twice}

test compare-results-empty {a deck that printed nothing fails} -body {
    compare::results [inverter] $corner ""
} -returnCodes error -result {ngspice gave no line for index 0 of 'ours event'}

test compare-version {the version comes from the deck's own output} -body {
    compare::version [case inverter.txt]
} -result ngspice-45

test compare-version-missing {an output without a version fails} -body {
    compare::version "compare: deck done"
} -returnCodes error -result {ngspice printed no version}

# Worst side state

set voter [compare::plan [dict create outputs {X {(A&B) | (B&C) | (A&C)}} \
    ours {cell maj3_1 ports {A B C X VPWR VGND VPB VNB}} kit {cell sky130_fd_sc_hd__maj3_1 ports {A B C VGND VNB VPB VPWR X}}]]
set a_events [lrange [dict get $voter events] 0 3]

# Give figures to the A events, slower on one side state than on the other
proc side_figures {events slow_side} {
    lmap event $events {
        set slow [expr {[dict get $event side] eq $slow_side}]
        dict create delay [expr {$slow ? 0.3 : 0.2}] slew [expr {$slow ? 0.09 : 0.05}] \
            energy [expr {$slow ? 0.004 : 0.006}] capacitance [expr {$slow ? 0.002 : 0.003}]
    }
}

test compare-voter-events {input A moves X only when B and C differ, in that order} -body {
    lmap event $a_events {list [dict get $event side] [dict get $event edge] [dict get $event out_edge]}
} -result {{{B 0 C 1} rise rise} {{B 0 C 1} fall fall} {{B 1 C 0} rise rise} {{B 1 C 0} fall fall}}

test compare-worst-second {the slower second side state is picked with its own slew and energy} -body {
    set summary [compare::summary $a_events [side_figures $a_events {B 1 C 0}]]
    list [dict get $summary rise side] [dict get $summary rise delay] [dict get $summary rise slew] [dict get $summary rise energy] \
        [dict get $summary fall side] [dict get $summary capacitance]
} -result {{B 1 C 0} 0.3 0.09 0.004 {B 1 C 0} 0.003}

test compare-worst-first {the slower first side state is picked with its own slew and energy} -body {
    set summary [compare::summary $a_events [side_figures $a_events {B 0 C 1}]]
    list [dict get $summary rise side] [dict get $summary rise delay] [dict get $summary rise slew] [dict get $summary rise energy] \
        [dict get $summary fall side] [dict get $summary capacitance]
} -result {{B 0 C 1} 0.3 0.09 0.004 {B 0 C 1} 0.003}

test compare-worst-count {figures that do not match the events fail} -body {
    compare::summary $a_events [lrange [side_figures $a_events {B 0 C 1}] 0 2]
} -returnCodes error -result {3 figures for 4 events}

# Ratios

test compare-ratio {a ratio beyond 2 either way is bold, a non-positive figure has none} -body {
    list [compare::ratio 2.5 1.0] [compare::ratio 1.0 2.5] [compare::ratio 1.9 1.0] [compare::ratio -1.8 -0.7] [compare::ratio 1.0 0]
} -result {**2.50** **0.40** 1.90 n/a n/a}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
