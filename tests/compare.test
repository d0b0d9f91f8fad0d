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

# Flip-flop pair

set flop_pair {ours {cell tgff_1} kit {cell sky130_fd_sc_hd__dfxtp_1}}
set kit_liberty [compare::read_liberty [file join $env(PDK_ROOT) $compare::kit_library]]
set kit_lef [file join $env(PDK_ROOT) $compare::kit_lef]

# Keep a flip-flop result's figures in a fixed order, rounded
proc flop_figures {entry} {
    rounded [lmap key {clock_to_q_rise clock_to_q_fall setup_rise setup_fall hold_rise hold_fall d_capacitance clk_capacitance energy_10 energy_50 leakage} {
        dict get $entry $key
    }]
}

test compare-flop-results {the flip-flop figures match the hand sums} -body {
    # Ours: clock-to-Q 5.2 - 5 = 0.2 ns and 9.25 - 9 = 0.25 ns, D 5.4 fC / 1.8 V = 3 fF, CLK 2.7 fC / 1.8 V = 1.5 fF
    # Ours: energy 0.2 pC x 1.8 V / 20 = 18 fJ and 0.4 pC x 1.8 V / 20 = 36 fJ, leakage (4 x 0.1 + 4 x 0.3) nA x 1.8 V / 8 = 0.36 nW
    set figures [compare::flop_results $flop_pair $corner [case flop.txt]]
    list [flop_figures [dict get $figures ours]] [flop_figures [dict get $figures kit]]
} -result {{0.2 0.25 0.051 0.101 0.007 -0.083 0.003 0.0015 18 36 0.36} {0.4 0.35 0.096 0.221 -0.064 -0.145 0.002 0.00216667 45 63 0.054}}

test compare-flop-larger-edge {the larger pin charge is kept whichever edge draws it} -body {
    set swapped [string map {"-5.4e-15 5.0e-15 -2.7e-15 2.5e-15" "-5.0e-15 5.4e-15 -2.5e-15 2.7e-15"} [case flop.txt]]
    set first [dict get [compare::flop_results $flop_pair $corner [case flop.txt]] ours]
    set second [dict get [compare::flop_results $flop_pair $corner $swapped] ours]
    rounded [list [dict get $first d_capacitance] [dict get $second d_capacitance] [dict get $first clk_capacitance] [dict get $second clk_capacitance]]
} -result {0.003 0.003 0.0015 0.0015}

test compare-flop-garbled {a flip-flop result that ngspice could not measure fails} -body {
    compare::flop_results $flop_pair $corner [case flop_garbled.txt]
} -returnCodes error -result {ngspice line 'compare: kit flopenergy 1 $&energy_kit' has '$&energy_kit', which is no number}

test compare-flop-missing {a missing search line fails} -body {
    compare::flop_results $flop_pair $corner [case flop_missing.txt]
} -returnCodes error -result {ngspice gave no line for index 2 of 'ours flopsearch'}

test compare-flop-bracket-fail-end {a setup bracket whose failing end passes holds no boundary and fails} -body {
    compare::flop_results $flop_pair $corner [case flop_bracket.txt]
} -returnCodes error -result {the setup_rise search of tgff_1 holds no boundary in its bracket: the failing end passes and the passing end passes}

test compare-flop-bracket-pass-end {a hold bracket whose passing end fails holds no boundary and fails} -body {
    compare::flop_results $flop_pair $corner [case flop_bracket_pass.txt]
} -returnCodes error -result {the hold_fall search of sky130_fd_sc_hd__dfxtp_1 holds no boundary in its bracket: the failing end fails and the passing end fails}

test compare-flop-bisection-order {a search that ended with its bracket reversed fails} -body {
    compare::bisection tgff_1 setup_rise {0 2.6e-10 0 1 5.1e-11 5.0e-11}
} -returnCodes error -result {the setup_rise search of tgff_1 ended with a bracket of 5.1e-11 to 5.0e-11 s}

test compare-flop-state {a leakage state whose Q is not at the stored level fails} -body {
    compare::flop_results $flop_pair $corner [case flop_state.txt]
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1: leakage state 5 should hold Q at 1, but Q is 0.200 V}

test compare-flop-resolution {twelve halvings of the brackets give the stated resolutions} -body {
    list [format %.4f [compare::resolution setup_rise]] [format %.4f [compare::resolution hold_fall]]
} -result {0.6104 0.7324}

test compare-flop-points {the setup and hold points are the middles of the kit's tables, clock slew first} -body {
    set points [compare::flop_points $kit_liberty sky130_fd_sc_hd__dfxtp_1]
    list [dict get $points clock] [dict get $points setup_fall] [dict get $points hold_rise]
} -result {{slew 0.1224740000 load 0.0090016200} {clock 0.5000000000 data 0.5000000000} {clock 0.5000000000 data 0.5000000000}}

test compare-flop-points-none {a kit cell without a setup group fails} -body {
    compare::constraint_point $kit_liberty sky130_fd_sc_hd__inv_1 setup_rising rise_constraint
} -returnCodes error -result {the kit cell sky130_fd_sc_hd__inv_1 has no setup_rising group}

# Write a flip-flop netlist into a build folder in the scratch folder
proc flop_netlist {cell ports body} {
    global scratch
    file mkdir [file join $scratch build extracted]
    set channel [open [file join $scratch build extracted $cell.spice] w]
    puts $channel ".subckt $cell $ports\n$body\n.ends"
    close $channel
}

test compare-flop-ports {a kit flip-flop with other signals fails} -body {
    flop_netlist tgff_1 {D CLK Q VPWR VGND VPB VNB} "* m mb s sb"
    flop_netlist sky130_fd_sc_hd__dfxtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q} "* a_634_159 a_466_413 a_891_413 a_1059_315"
    compare::flop_entry [file join $scratch build] $kit_liberty $kit_lef
} -cleanup {
    file delete -force [file join $scratch build]
} -returnCodes error -result {tgff_1 has the signals CLK D Q but sky130_fd_sc_hd__dfxtp_1 has CLK D Q RESET_B}

test compare-flop-ports-ours {our flip-flop with its ports renamed fails} -body {
    flop_netlist tgff_1 {DATA CLK Q VPWR VGND VPB VNB} "* m mb s sb"
    flop_netlist sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} "* a_634_159 a_466_413 a_891_413 a_1059_315"
    compare::flop_entry [file join $scratch build] $kit_liberty $kit_lef
} -cleanup {
    file delete -force [file join $scratch build]
} -returnCodes error -result {tgff_1 has the signals CLK DATA Q but sky130_fd_sc_hd__dfxtp_1 has CLK D Q}

test compare-flop-storage {a netlist without a listed storage node fails} -body {
    flop_netlist tgff_1 {D CLK Q VPWR VGND VPB VNB} "* m mb s"
    flop_netlist sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} "* a_634_159 a_466_413 a_891_413 a_1059_315"
    compare::flop_entry [file join $scratch build] $kit_liberty $kit_lef
} -cleanup {
    file delete -force [file join $scratch build]
} -returnCodes error -match glob -result {the netlist * has no node sb, which carries the slave level of tgff_1}

test compare-flop-no-lef {our flip-flop without a LEF has no area, and the kit's comes from its LEF} -body {
    flop_netlist tgff_1 {D CLK Q VPWR VGND VPB VNB} "* m mb s sb"
    flop_netlist sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} "* a_634_159 a_466_413 a_891_413 a_1059_315"
    set pair [compare::flop_entry [file join $scratch build] $kit_liberty $kit_lef]
    list [dict get $pair ours lef] [rounded [dict get $pair kit lef]] [dict get $pair ours schematic]
} -cleanup {
    file delete -force [file join $scratch build]
} -result {{} {width 7.36 height 2.72 area 20.0192} 0}

test compare-kitchar-missing {a missing characterisation section gives nothing, a file without a heading fails} -body {
    set path [file join $scratch kitchar.md]
    set channel [open $path w]
    puts $channel "The kit flip-flop\n## Figures"
    close $channel
    list [compare::read_kitchar [file join $scratch none.md]] [catch {compare::read_kitchar $path} message] $message
} -cleanup {
    file delete $path
} -match glob -result {{} 1 {* does not begin with a second-level heading}}

# Second simulation: the flip-flop deck against a plain deck and the kit's Liberty
set flop_result ""

# Gather both flip-flop netlists in the scratch folder: tgff_1 as built, or its schematic netlist
# while it is not drawn, and the kit cell from signoff extract
proc flop_netlists {} {
    global scratch env
    set folder [file join $scratch flopbuild]
    if {[file exists [file join $folder extracted]]} {
        return $folder
    }
    file mkdir [file join $folder extracted]
    set ours build/extracted/tgff_1.spice
    if {![file exists $ours]} {
        set env(TILQA_BUILD) $folder
        exec bash cells/netlist.sh tgff_1 >@stdout 2>@1
        unset env(TILQA_BUILD)
        set ours [file join $folder schem tgff_1.spice]
    }
    file copy $ours [file join $folder extracted tgff_1.spice]
    set kit build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
    if {![file exists $kit]} {
        exec signoff extract signoff/tilqa.toml sky130_fd_sc_hd__dfxtp_1 >@stdout 2>@1
    }
    file copy $kit [file join $folder extracted sky130_fd_sc_hd__dfxtp_1.spice]
    return $folder
}

# Run the flip-flop deck once
proc flop_run {} {
    global flop_result scratch kit_liberty kit_lef corner env
    if {$flop_result ne ""} {
        return $flop_result
    }
    set pair [compare::flop_entry [flop_netlists] $kit_liberty $kit_lef]
    set models [kit::model_lines [file join $env(PDK_ROOT) $compare::models] tt]
    set folder [file join $scratch flopdeck]
    file mkdir $folder
    set deck [file join $folder compare.sp]
    set channel [open $deck w]
    puts -nonewline $channel [compare::flop_deck $pair $corner $models]
    close $channel
    set output [dict get [char::run_decks [list $deck] 1] $deck]
    kit::check_log $output $deck $compare::last_line
    set flop_result [compare::flop_results $pair $corner $output]
    file delete -force $folder
    return $flop_result
}

test compare-flop-against-plain-deck {both cells' clock-to-Q match a plain deck within 1 %} -body {
    set figures [flop_run]

    # Clock edges at 2, 6 and 10 ns, D rising at 4.5 ns and falling at 8.5 ns
    set ramp [expr {0.1224740 / 0.6}]
    set clock {}
    foreach {edge level} {2 1 4 0 6 1 8 0 10 1 12 0} {
        lappend clock [format %gn [expr {$edge - $ramp / 2}]] [expr {!$level * 1.8}] [format %gn [expr {$edge + $ramp / 2}]] [expr {$level * 1.8}]
    }
    set data {}
    foreach {edge level} {4.5 1 8.5 0} {
        lappend data [format %gn [expr {$edge - $ramp / 2}]] [expr {!$level * 1.8}] [format %gn [expr {$edge + $ramp / 2}]] [expr {$level * 1.8}]
    }
    set models [kit::model_lines [file join $env(PDK_ROOT) $compare::models] tt]
    set folder [file join $scratch plain]
    file mkdir $folder
    set deck [file join $folder plain.sp]
    set channel [open $deck w]
    puts $channel "* plain flip-flop deck\n[join $models \n]"
    set netlists [file join [file normalize [flop_netlists]] extracted]
    puts $channel ".include [file join $netlists tgff_1.spice]\n.include [file join $netlists sky130_fd_sc_hd__dfxtp_1.spice]\n.temp 25"
    puts $channel "vp vp 0 1.8\nvc clk 0 pwl(0 0 [join $clock])\nvd d 0 pwl(0 0 [join $data])"
    puts $channel "xo d clk qo vp 0 vp 0 tgff_1\nxk clk d 0 0 vp vp qk sky130_fd_sc_hd__dfxtp_1\nco qo 0 9.00162f\nck qk 0 9.00162f"
    puts $channel ".tran 1p 13n 0 5p"
    foreach {name node edge direction} {ours_rise qo 2 rise ours_fall qo 3 fall kit_rise qk 2 rise kit_fall qk 3 fall} {
        puts $channel ".meas tran $name trig v(clk) val=0.9 rise=$edge targ v($node) val=0.9 $direction=1 td=[expr {$edge * 4 - 2.5}]n"
    }
    puts $channel ".control\nset num_threads=1\nrun\n.endc\n.end"
    close $channel
    cd $folder
    set output [exec ngspice -b $deck 2>@1]
    cd $root
    set out {}
    foreach {name side key} {ours_rise ours clock_to_q_rise ours_fall ours clock_to_q_fall kit_rise kit clock_to_q_rise kit_fall kit clock_to_q_fall} {
        regexp -line "^$name\\s*=\\s*(\\S+)" $output -> plain
        set bench [dict get $figures $side $key]
        puts "compare: $side $key: bench [format %.4f $bench] ns, plain deck [format %.4f [expr {$plain * 1e9}]] ns"
        lappend out [expr {abs($bench - $plain * 1e9) / ($plain * 1e9) < 0.01}]
    }
    set out
} -cleanup {
    cd $root
    file delete -force [file join $scratch plain]
} -result {1 1 1 1}

test compare-flop-against-kit-liberty {the kit flip-flop's figures lie within 20 % of the kit's own Liberty} -body {
    set kit [dict get [flop_run] kit]

    # Liberty of sky130_fd_sc_hd__dfxtp_1 at tt: cell_rise and cell_fall at 0.1224740 ns and 0.0090016 pF,
    # setup and hold at 0.5 ns and 0.5 ns, pin capacitances
    set references {clock_to_q_rise 0.3697138 clock_to_q_fall 0.3455267 setup_rise 0.0837871 setup_fall 0.1997539
        hold_rise -0.0602559 hold_fall -0.1408223 d_capacitance 0.001678 clk_capacitance 0.001794}

    # Energy per cycle: CLK rise and fall power at 0.1224740 ns (39.8763 fJ), and for each D and Q change
    # half of D's rise and fall power (4.7465 fJ), of Q's at the clock-to-Q point (38.8353 fJ) and of C VDD^2 (29.1652 fJ)
    foreach activity {10 50} share {0.1 0.5} {
        lappend references energy_$activity [expr {39.8763 + $share / 2 * (4.7465 + 38.8353 + 29.1652)}]
    }
    set out {}
    dict for {key reference} $references {
        set value [dict get $kit $key]
        puts "compare: kit $key: bench [format %.5g $value], Liberty [format %.5g $reference]"
        lappend out [expr {$value * $reference > 0 && abs($value - $reference) / abs($reference) < 0.2}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

# Ratios

test compare-ratio {a ratio beyond 2 either way is bold, a non-positive figure has none} -body {
    list [compare::ratio 2.5 1.0] [compare::ratio 1.0 2.5] [compare::ratio 1.9 1.0] [compare::ratio -1.8 -0.7] [compare::ratio 1.0 0]
} -result {**2.50** **0.40** 1.90 n/a n/a}

set failed $tcltest::numTests(Failed)
file delete -force [file join $scratch flopbuild]
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
