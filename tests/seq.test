# Flip-flop characteriser tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/char.tcl
set cases tests/cases/char

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's models cannot be read"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set typical {name tt process tt vdd 1.8 temp 25}
set flop [arcs::load cells/tgff_1/tgff_1.arcs tgff_1]

# Run one deck in the scratch folder and give its output
proc run_deck {name text} {
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "seq: running $name"
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

# Make the clock deck's rows for every point from a clock-to-output delay and one step's input charge
proc fake_clock_rows {description slews loads delay charges} {
    set vdd 1.8
    set steps [seq::clock_steps $description]
    set edges {}
    set others {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lassign [seq::clock_times $steps [lindex $slews $i] [lindex $loads $j] 1] starts stop ramp
            for {set k 1} {$k < [llength $steps]} {incr k} {
                set entry [lindex $steps $k]
                set role [dict get $entry role]
                if {$role eq ""} {
                    continue
                }
                set final [expr {[dict get $entry stored] * $vdd}]
                set charge [expr {[dict exists $charges $k] ? [dict get $charges $k] : -1.8e-15}]
                if {$role in {q_rise q_fall}} {
                    set out [expr {[lindex $starts $k] + $ramp / 2 + $delay * 1e-9}]
                    lappend edges [list $i $j $k $out [expr {$out - 1e-11}] [expr {$out + 1e-11}] -1e-14 $charge -1e-10 $final]
                } else {
                    lappend others [list $i $j $k -5e-15 $charge -1e-10 $final]
                }
            }
        }
    }
    return [list $edges $others]
}

# Make a pulse deck's output from a width in s for each search at each slew
proc fake_pulse_output {widths} {
    set lines {}
    dict for {name values} $widths {
        set index 0
        foreach value $values {
            lappend lines "char: search $name $index $value [expr {$value - 1e-12}] 1 0 0"
            incr index
        }
    }
    return [join $lines \n]
}

# Arc descriptions of flops
test seq-arcs-read {tgff_1's description reads back as a rising-edge flop with its storage nodes} -body {
    list [dict get $flop inputs] [dict get $flop flop] [dict get $flop storage] [dict get $flop functions]
} -result {{D CLK} {node IQ inverse IQ_N clock CLK edge rise data D next D} {master {m !mb} slave {!sb s}} {Q IQ}}

test seq-arcs-output {the output follows the stored value} -body {
    list [seq::output_level $flop 0] [seq::output_level $flop 1]
} -result {0 1}

foreach {name file message} {
    edge flop_edge.arcs {*the clock edge is rise or fall, not 'up'}
    short flop_short.arcs {*a flop takes its node, its inverse and the pairs clock, edge, data and next}
    key flop_key.arcs {*'dta' is no flop key or is given twice}
    data flop_data.arcs {bad_1: the flop's data pin 'E' is no input}
    slave flop_slave.arcs {bad_1: * names no slave storage nodes for the flop}
    node flop_node.arcs {*'m-b' is no pin name}
} {
    test seq-arcs-garbled-$name "a garbled flop description ($file) is refused" -body {
        arcs::load $cases/$file bad_1
    } -returnCodes error -match glob -result $message
}

test seq-arcs-combinational {the combinational descriptions still read and have no flop} -body {
    lmap cell {inv_1 maj3_1 celem2k_1 buf_2 conb_1} {dict get [arcs::load cells/$cell/$cell.arcs $cell] flop}
} -result {{} {} {} {} {}}

# Leakage states
test seq-leakage-states {a flop leaks in eight states, each stored value in every input state} -body {
    lmap state [deck::leakage_states $flop] {list [arcs::condition [lindex $state 0]] [lindex $state 1]}
} -result {{!D&!CLK 0} {!D&!CLK 1} {!D&CLK 0} {!D&CLK 1} {D&!CLK 0} {D&!CLK 1} {D&CLK 0} {D&CLK 1}}

test seq-leakage-master {the master follows data while the clock is low and holds the state while it is high} -body {
    lmap vector {{D 1 CLK 0} {D 1 CLK 1} {D 0 CLK 0} {D 0 CLK 1}} {deck::stored_level $flop master $vector 0}
} -result {1 0 0 0}

test seq-leakage-nodes {the leakage deck sets every storage node, inverted where the description says} -body {
    set text [deck::leakage $flop $typical {} netlist.spice {D CLK Q VPWR VGND VPB VNB} [list [list {D 1 CLK 0} 0]]]
    list [join [regexp -all -inline {\.nodeset v\(xdut\.[a-z]+\)=\{nk_[0-9]\}} $text] ", "] [join [regexp -all -inline {alterparam nk_[0-9]=[0-9.]+} $text] ", "]
} -result {{.nodeset v(xdut.m)={nk_0}, .nodeset v(xdut.mb)={nk_1}, .nodeset v(xdut.sb)={nk_2}, .nodeset v(xdut.s)={nk_3}} {alterparam nk_0=1.8, alterparam nk_1=0.0, alterparam nk_2=1.8, alterparam nk_3=0.0}}

# Worst values
test seq-largest-first {the largest value is kept when it comes first} -body {
    seq::largest {0.3 0.2}
} -result 0.3

test seq-largest-last {the largest value is kept when it comes last} -body {
    seq::largest {0.2 0.3}
} -result 0.3

test seq-largest-none {picking from no value is an error} -body {
    seq::largest {}
} -returnCodes error -result {no value to pick from}

test seq-pulse-rise-wider {the high pulse width is the rising output's when that is the wider} -body {
    set output [fake_pulse_output {high_rise {2e-10 3e-10 2.6e-9} high_fall {1e-10 2e-10 2.5e-9} low_fall {1e-10 1e-10 1e-9} low_rise {1.5e-10 1e-10 1e-9}}]
    dict map {kind values} [seq::pulse_row tgff_1 $output 3] {lmap value $values {format %.3f $value}}
} -result {high {0.200 0.300 2.600} low {0.150 0.100 1.000}}

test seq-pulse-fall-wider {the high pulse width is the falling output's when that is the wider} -body {
    set output [fake_pulse_output {high_rise {1e-10 2e-10 2.5e-9} high_fall {2e-10 3e-10 2.6e-9} low_fall {1.5e-10 1e-10 1e-9} low_rise {1e-10 1e-10 1e-9}}]
    dict map {kind values} [seq::pulse_row tgff_1 $output 3] {lmap value $values {format %.3f $value}}
} -result {high {0.200 0.300 2.600} low {0.150 0.100 1.000}}

set slews {0.01 0.15}
set loads {0.0005 0.008 0.03}

test seq-capacitance-rise-first {the clock's rise capacitance is the larger of its rising steps, first among them} -body {
    # Step 4 is the first rising clock edge, which moves the output
    lassign [fake_clock_rows $flop $slews $loads 0.2 {4 -3.6e-15}] edges others
    set figures [seq::clock_tables $flop $typical $slews $loads $edges $others]
    format %.4f [dict get $figures capacitance CLK rise]
} -result 0.0020

test seq-capacitance-rise-last {the clock's rise capacitance is the larger of its rising steps, last among them} -body {
    # Step 11 is the last rising clock edge, with the output held low
    lassign [fake_clock_rows $flop $slews $loads 0.2 {11 -3.6e-15}] edges others
    set figures [seq::clock_tables $flop $typical $slews $loads $edges $others]
    format %.4f [dict get $figures capacitance CLK rise]
} -result 0.0020

test seq-clock-tables {the clock-to-output table holds the delay from the clock's mid-point at every point} -body {
    lassign [fake_clock_rows $flop $slews $loads 0.2 {}] edges others
    set figures [seq::clock_tables $flop $typical $slews $loads $edges $others]
    lmap edge {rise fall} {lmap row [dict get $figures tables $edge delay] {lmap value $row {format %.3f $value}}}
} -result {{{0.200 0.200 0.200} {0.200 0.200 0.200}} {{0.200 0.200 0.200} {0.200 0.200 0.200}}}

test seq-clock-missing {a clock deck that lost one row is refused} -body {
    lassign [fake_clock_rows $flop $slews $loads 0.2 {}] edges others
    seq::clock_tables $flop $typical $slews $loads $edges [lrange $others 1 end]
} -returnCodes error -match glob -result {tgff_1: 59 of 60 clock results came back}

test seq-clock-garbled {a clock row short of a field is refused} -body {
    lassign [fake_clock_rows $flop $slews $loads 0.2 {}] edges others
    lset edges 0 [lrange [lindex $edges 0] 0 end-1]
    seq::clock_tables $flop $typical $slews $loads $edges $others
} -returnCodes error -match glob -result {tgff_1: clock row * has 9 fields, expected 10}

test seq-clock-unsettled {an output that ends away from its rail is refused} -body {
    lassign [fake_clock_rows $flop $slews $loads 0.2 {}] edges others
    lset edges 0 end 1.7
    seq::clock_tables $flop $typical $slews $loads $edges $others
} -returnCodes error -match glob -result {*q_rise*the output ends at 1.7000 V, not settled at 1.8 V}

# Search results
test seq-found-bisected {a bracket that held its boundary gives the passing end and the resolution} -body {
    lassign [seq::found tgff_1 {2.1e-11 2.0e-11 1 0 0}] value resolution how
    list [format %.3g $value] [format %.2g $resolution] $how
} -result {2.1e-11 1e-12 bisected}

test seq-found-least {a pulse that works at the least width the ramp allows gives that width} -body {
    seq::found tgff_1 {5.4e-10 2.51e-10 1 1 1}
} -result {2.51e-10 0.0 least}

test seq-found-no-boundary-pass {a bracket that passes at both ends fails} -body {
    seq::found tgff_1 {2.1e-11 1.0e-11 1 1 0}
} -returnCodes error -match glob -result {tgff_1: the bracket 0.01 to 0.021 ns holds no boundary, it passes at both ends}

test seq-found-no-boundary-fail {a bracket that fails at both ends fails} -body {
    seq::found tgff_1 {2.1e-11 1.0e-11 0 0 0}
} -returnCodes error -match glob -result {*holds no boundary, it fails at both ends}

test seq-found-garbled {a garbled search result fails} -body {
    seq::found tgff_1 {2.1e-11x 1.0e-11 1 0 0}
} -returnCodes error -match glob -result {*'2.1e-11x', which is no number}

test seq-found-short {a search result short of a field fails} -body {
    seq::found tgff_1 {2.1e-11 1 0 0}
} -returnCodes error -match glob -result {*has 4 fields, expected 5}

test seq-constraint-missing {a setup and hold deck that lost a search fails} -body {
    set output "char: search setup_rise 0 1e-11 0.9e-11 1 0 0\nchar: search setup_fall 0 1e-11 0.9e-11 1 0 0\nchar: search hold_rise 0 1e-11 0.9e-11 1 0 0"
    seq::constraint_row tgff_1 $output 1
} -returnCodes error -result {tgff_1: no hold_fall result for data slew 1 of 1}

test seq-constraint-twice {a search reported twice fails} -body {
    seq::constraint_row tgff_1 "char: search setup_rise 0 1e-11 0.9e-11 1 0 0\nchar: search setup_rise 0 1e-11 0.9e-11 1 0 0" 1
} -returnCodes error -match glob -result {tgff_1: search line * comes twice}

test seq-constraint-nan {a nan from ngspice in a search fails} -body {
    seq::constraint_row tgff_1 "char: search setup_rise 0 nan 0.9e-11 1 0 0" 1
} -returnCodes error -match glob -result {*'nan', which is no number}

test seq-pulse-missing {a pulse deck that lost a search fails} -body {
    seq::pulse_row tgff_1 [fake_pulse_output {high_rise {1e-10} high_fall {1e-10} low_fall {1e-10}}] 1
} -returnCodes error -result {tgff_1: no low_rise pulse result for clock slew 1 of 1}

test seq-never-line {a deck that reports a dead flop fails, naming the cell} -body {
    seq::check_capture tgff_1 "char: step 0 0 3 1 2 3 4\nchar: never 0 1 4 0.0012"
} -returnCodes error -match glob -result {tgff_1: the output stays at 0.0012 V through a clock edge that should move it*never captures}

# The search in ngspice, on a resistor and capacitor: the edge at 1 ns less x must charge the node
# past half the supply by 1 ns, so the boundary lies at RC ln 2 plus half the 1 ps ramp, 69.81 ps
proc rc_deck {key low high steps} {
    set lines {"* search on an RC" "v1 a 0 pwl(0 0 1e-12 1.8) td=0" "r1 a b 100" "c1 b 0 1p" ".control" "set num_threads=1" "save v(b)"}
    set trial [list {let t = 1e-9 - ($x)} {alter v1 td=$&t} "tran 0.1p 1.01n 0 0.2p" "meas tran qa find v(b) at=1e-9" "let ok = qa gt 0.9"]
    lappend lines {*}[seq::search $key $low $high $steps $trial] "echo \"$deck::last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

test seq-search-rc {the search finds the RC boundary within its resolution} -body {
    set output [run_deck rc_wide [rc_deck rc 0 2e-10 [seq::step_count 2e-10]]]
    kit::check_log $output rc_wide $deck::last_line
    regexp -line {^char: search rc (.*)$} $output -> fields
    lassign [seq::found rc $fields] value resolution
    list [expr {$value >= 69.81e-12 && $value - 69.81e-12 <= $resolution + 0.2e-12}] [expr {$resolution <= $seq::resolution}]
} -result {1 1}

test seq-search-widened {a seeded bracket below the boundary is widened until it holds it} -body {
    set output [run_deck rc_widened [rc_deck rc 5e-11 6e-11 [seq::step_count 1e-11]]]
    kit::check_log $output rc_widened $deck::last_line
    regexp -line {^char: search rc (.*)$} $output -> fields
    lassign [seq::found rc $fields] value
    expr {abs($value - 69.81e-12) < 2e-12}
} -result 1

test seq-search-no-boundary {a bracket that holds no boundary after every widening fails} -body {
    set output [run_deck rc_none [rc_deck rc 0 1e-12 4]]
    kit::check_log $output rc_none $deck::last_line
    regexp -line {^char: search rc (.*)$} $output -> fields
    seq::found rc $fields
} -returnCodes error -match glob -result {rc: the bracket * holds no boundary, it fails at both ends}

# A flop whose output is tied low never captures
test seq-never-captures {a flop with its output tied stops the setup search with an error naming the cell} -body {
    set tied [arcs::load $cases/tied/tied_1.arcs tied_1]
    set netlist [file normalize $cases/tied/tied_1.spice]
    set ports [deck::ports $netlist tied_1]
    deck::check_pins $tied $ports
    set text [seq::constraint_deck $tied $typical [kit::model_lines $library tt] $netlist $ports 0.01 {0.01} 0.008]
    set output [run_deck tied_1 $text]
    seq::constraint_row tied_1 $output 1
} -returnCodes error -match glob -result {tied_1: the output stays at * V through a clock edge that should move it*never captures}

# Liberty and Verilog of a flop from made-up figures
proc fake_flop_entry {} {
    global flop typical
    set slews $deck::slews
    set loads [deck::cell_loads $flop]
    lassign [fake_clock_rows $flop $slews $loads 0.25 {}] edges others
    set clock [seq::clock_tables $flop $typical $slews $loads $edges $others]
    set constraint [dict create]
    foreach {kind rise fall} {setup {0.01 0.02 0.03} {0.04 0.05 0.06} hold {-0.01 -0.02 -0.03} {0.001 0.002 0.003}} {
        lassign [seq::constraint_index $kind] clock_slews data_slews
        set rows [dict create]
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            set row [dict create]
            # Each value is its edge's first value, plus 0.1 ns for each clock slew and 0.01 ns for each data slew
            foreach edge {rise fall} {
                set values {}
                for {set j 0} {$j < [llength $data_slews]} {incr j} {
                    lappend values [expr {[lindex [set $edge] 0] + $i * 0.1 + $j * 0.01}]
                }
                dict set row ${kind}_$edge $values
            }
            dict set rows $i $row
        }
        dict set constraint $kind [seq::constraint_table tgff_1 $kind $rows]
    }
    set leakage [char::leakage $flop $typical [deck::leakage_states $flop] \
        [lmap index {0 1 2 3 4 5 6 7} level {0 1.8 0 1.8 0 1.8 0 1.8} {list $index -1e-10 $level}]]
    return [dict create description $flop area 24.3984 leakage $leakage \
        flop [dict create clock $clock constraint $constraint pulse {high {0.2 0.3 2.5} low {0.1 0.3 2.5}}]]
}

test seq-liberty-groups {a flop's Liberty has its ff group, clock edge arcs, setup, hold and pulse width tables} -body {
    set text [liberty::library tilqa_tt_025C_1v80 $typical [list [fake_flop_entry]] $deck::slews [seq::pulse_slews]]
    list [regexp -all {ff \("IQ","IQ_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";} $text] \
        [regexp -all {timing_type : "rising_edge";} $text] [regexp -all {timing_type : "setup_rising";} $text] \
        [regexp -all {timing_type : "hold_rising";} $text] [regexp -all {timing_type : "min_pulse_width";} $text] \
        [regexp -all {lu_table_template \("vio_5_15"\) \{\s*variable_1 : "related_pin_transition";\s*variable_2 : "constrained_pin_transition";\s*index_1\("1, 2, 3, 4, 5"\);} $text] \
        [regexp -all {lu_table_template \("vio_15_5"\) \{\s*variable_1 : "related_pin_transition";\s*variable_2 : "constrained_pin_transition";\s*index_1\("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15"\);} $text] \
        [regexp -all {lu_table_template \("constraint_3"\) \{\s*variable_1 : "related_pin_transition";\s*index_1\("1, 2, 3"\);} $text] \
        [regexp -all {when : "[!A-Z&]+";} $text] [regexp -all {clock : "true";} $text]
} -result {1 1 1 1 1 1 1 1 8 1}

test seq-liberty-constraint {the setup table has a row for each clock slew and a column for each data slew} -body {
    set text [liberty::library tilqa_tt_025C_1v80 $typical [list [fake_flop_entry]] $deck::slews [seq::pulse_slews]]
    regexp {timing \(\) \{\s*fall_constraint[^;]*;[^;]*;[^;]*;\s*\}\s*related_pin : "CLK";\s*rise_constraint \("(vio_\d+_\d+)"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);\s*\}\s*timing_type : "setup_rising";} $text -> template clock data values
    set rows [regexp -all -inline {"[^"]*"} $values]
    list $template [llength [split $clock ,]] [llength [split $data ,]] [llength $rows] [string range [lindex $rows 1] 0 26]
} -result {vio_5_15 5 15 5 {"0.1130000000, 0.1230000000}}

test seq-constraint-table-short {a setup row with a value missing fails} -body {
    lassign [seq::constraint_index setup] clock_slews data_slews
    set rows [dict create]
    for {set i 0} {$i < [llength $clock_slews]} {incr i} {
        dict set rows $i [dict create setup_rise [lrange $data_slews [expr {$i == 2}] end] setup_fall $data_slews]
    }
    seq::constraint_table tgff_1 setup $rows
} -returnCodes error -result {tgff_1: the setup_rise row for clock slew 3 has 14 values for 15 data slews}

test seq-constraint-table-missing {a hold table short of a clock slew's deck fails} -body {
    lassign [seq::constraint_index hold] clock_slews data_slews
    set rows [dict create]
    for {set i 1} {$i < [llength $clock_slews]} {incr i} {
        dict set rows $i [dict create hold_rise $data_slews hold_fall $data_slews]
    }
    seq::constraint_table tgff_1 hold $rows
} -returnCodes error -result {tgff_1: no hold_rise row for clock slew 1 of 15}

test seq-constraint-table-guard {each value of a gathered table is its searched value raised by the guard} -body {
    lassign [seq::constraint_index hold] clock_slews data_slews
    set rows [dict create]
    for {set i 0} {$i < [llength $clock_slews]} {incr i} {
        dict set rows $i [dict create hold_rise [lrepeat [llength $data_slews] -0.02] hold_fall [lrepeat [llength $data_slews] 0.05]]
    }
    set table [seq::constraint_table tgff_1 hold $rows]
    list [format %.4f [lindex [dict get $table rise] 0 0]] [format %.4f [lindex [dict get $table fall] end end]] [format %.4f $seq::guard]
} -result {-0.0170 0.0530 0.0030}

test seq-constraint-index-kind {a constraint table of another kind is refused} -body {
    seq::constraint_index recovery
} -returnCodes error -result {there is no constraint table of kind 'recovery'}

test seq-constraint-index-bends {each table takes the bend points along the axis on which it bends, and the delay slews on the other} -body {
    list [seq::constraint_index setup] [lindex [seq::constraint_index hold] 1]
} -result [list [list $deck::slews $seq::bend_slews] $deck::slews]

test seq-liberty-combinational {a library without a flop has no constraint templates} -body {
    set inverter [arcs::load cells/inv_1/inv_1.arcs inv_1]
    set events [arcs::events $inverter A]
    set steps [arcs::sequence $inverter $events]
    set entry [dict create description $inverter area 5.6304 pins {} leakage {}]
    regexp {vio_|constraint_} [liberty::library tilqa_tt_025C_1v80 $typical {} $deck::slews]
} -result 0

test seq-verilog-specify {a flop's model gets its clock-to-output delay and widths from the tables' middles, setup and hold at 0.15 ns of both slews} -body {
    # Setup at the third clock slew and fifth data slew, hold at the fifth clock slew and third data slew,
    # each raised by the 3 ps guard
    set entry [fake_flop_entry]
    set text [verilog::model cells/tgff_1/tgff_1.v tgff_1 {} [dict merge [dict get $entry flop] [dict create description $flop]]]
    regexp -all -inline {(?:\(posedge CLK =>[^;]*|\$setuphold[^;]*|\$width[^;]*);} $text
} -result {{(posedge CLK => (Q +: D)) = (0.2500, 0.2500);} {$setuphold(posedge CLK, posedge D, 0.2530, 0.4130);} {$setuphold(posedge CLK, negedge D, 0.2830, 0.4240);} {$width(posedge CLK, 0.3000);} {$width(negedge CLK, 0.3000);}}

test seq-verilog-no-point {a constraint table without a point at 0.15 ns of both slews fails} -body {
    verilog::constraint_at {clock {0.01 0.5} data {0.01 0.15} rise {{0.1 0.2} {0.3 0.4}}} rise 0.15
} -returnCodes error -result {the constraint table has no point at 0.15 ns of both slews}

test seq-verilog-parses {the flop's model with its specify block compiles in Icarus Verilog} -body {
    set entry [fake_flop_entry]
    set path [file join $scratch tgff_1.v]
    set channel [open $path w]
    puts -nonewline $channel [verilog::model cells/tgff_1/tgff_1.v tgff_1 {} [dict merge [dict get $entry flop] [dict create description $flop]]]
    close $channel
    exec iverilog -gspecify -o [file join $scratch tgff_1.vvp] $path 2>@1
    file exists [file join $scratch tgff_1.vvp]
} -result 1

# One setup value against a sweep of the data edge in a deck written apart from the characteriser
test seq-setup-sweep {tgff_1's setup for rising data at 0.15 ns on both pins, less the guard, agrees with a 1 ps sweep within 3 ps} -body {
    set netlist [file normalize build/extracted/tgff_1.spice]
    if {![file readable $netlist]} {
        error "no extracted tgff_1 netlist: run make extracted first"
    }
    set channel [open liberty/tilqa_tt_025C_1v80.lib]
    set text [read $channel]
    close $channel
    set start [string first {cell ("tgff_1")} $text]
    if {$start < 0} {
        error "the committed typical Liberty has no tgff_1"
    }
    set values {}
    set body [string range $text $start end]
    set start [string first {timing_type : "setup_rising"} $body]
    if {$start < 0} {
        error "the committed typical Liberty has no setup_rising arc for tgff_1"
    }
    set group [string range $body [string last "timing ()" $body $start] $start]
    foreach edge {rise fall} {
        set pattern {EDGE_constraint \("[^"]*"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);}
        if {![regexp [string map [list EDGE $edge] $pattern] $group -> clock data rows]} {
            error "the setup_rising arc of tgff_1 has no ${edge}_constraint table"
        }

        # Take the entry at 0.15 ns on both pins
        set i [lsearch -exact [lmap word [split $clock ,] {string trim $word}] 0.1500000000]
        set j [lsearch -exact [lmap word [split $data ,] {string trim $word}] 0.1500000000]
        if {$i < 0 || $j < 0} {
            error "the setup_rising arc of tgff_1 has no point at 0.15 ns on both pins"
        }
        set row [string trim [lindex [regexp -all -inline {"[^"]*"} $rows] $i] \"]
        dict set values $edge [expr {[string trim [lindex [split $row ,] $j]] * 1e-9}]
        set point [list [string trim [lindex [split $clock ,] $i]] [string trim [lindex [split $data ,] $j]]]
    }
    # Take the guard off to compare the search itself; the shipped value must not lie under the sweep
    set shipped [dict get $values rise]
    set liberty [expr {$shipped - $seq::guard * 1e-9}]

    set channel [open $cases/tgff_1_setup.sp]
    set lines [split [read $channel] \n]
    close $channel
    set start [format %.4g [expr {$liberty - 20e-12}]]
    set text [string map [list @START@ $start @COUNT@ 41] [join [concat [lrange $lines 0 0] [kit::model_lines $library tt] \
        [list ".include $netlist"] [lrange $lines 1 end]] \n]]
    set output [run_deck tgff_1_setup $text]
    regexp -line {^reference\s*=\s*(\S+)} $output -> reference
    set passing {}
    foreach {- setup delay level} [regexp -all -line -inline {^sweep (\S+) (\S+) (\S+)$} $output] {
        lappend passing [expr {$delay ne "none" && $delay <= 1.1 * $reference && $level > 1.62}]
    }
    if {[llength $passing] != 41 || [lindex $passing 0] || ![lindex $passing end]} {
        error "the sweep does not cross the boundary: $passing"
    }
    set first [expr {[string last 0 [join $passing ""]] + 1}]
    set boundary [expr {$start + $first * 1e-12}]
    puts [format "seq: tgff_1 setup for rising data at %s ns: Liberty %.1f ps less the guard, %.1f ps shipped, sweep %.1f ps, falling data %.1f ps" \
        $point [expr {$liberty * 1e12}] [expr {$shipped * 1e12}] [expr {$boundary * 1e12}] [expr {[dict get $values fall] * 1e12}]]

    # Rising and falling data differ by more than twice the tolerance, so a swap cannot pass; the sweep's
    # boundary is its first passing step, so the shipped value may lie under it by less than one step
    list [expr {$point eq {0.1500000000 0.1500000000}}] [expr {abs($boundary - $liberty) <= 3e-12}] \
        [expr {abs([dict get $values fall] - $shipped) > 6e-12}] [expr {$shipped > $boundary - 1e-12}]
} -result {1 1 1 1}

cd $root
file delete -force $scratch
tcltest::cleanupTests
