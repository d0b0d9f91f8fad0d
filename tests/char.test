# Characteriser tests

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

# Write an arc description into the scratch folder and read it
proc description {cell text} {
    set path [file join $::scratch $cell.arcs]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [arcs::load $path $cell]
}

# Make the result rows of a pin's deck from a delay in ns for each event, at every table point
proc fake_rows {description events steps delays {skip ""}} {
    set vdd 1.8
    set rows {}
    set loads [deck::cell_loads $description]
    for {set i 0} {$i < [llength $deck::slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lassign [deck::timing [lindex $deck::slews $i] [lindex $loads $j] [dict get $description drive]] ramp step
            set number 0
            foreach event $events delay $delays {
                if {"$i $j $number" eq $skip} {
                    incr number
                    continue
                }
                set index [lsearch -exact [lmap s $steps {dict get $s event}] $number]
                set start [expr {$index * $step}]
                set out [expr {$start + $ramp / 2 + $delay * 1e-9}]
                set final [expr {[dict get $event out_edge] eq "rise" ? $vdd : 0}]
                # Slew is a tenth of the delay, so that it follows the chosen event
                set slew [expr {$delay * 1e-10}]
                lappend rows [list $i $j $number $out [expr {$out - $slew / 2}] [expr {$out + $slew / 2}] -1e-14 -5e-15 -1e-10 $final]
                incr number
            }
        }
    }
    return $rows
}

# Read one table value of a cell's timing group from a Liberty file
proc liberty_value {path cell table row column} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set text [string range $text $start end]
    set start [string first "$table (\"del_5_5\")" $text]
    if {$start < 0} {
        error "$path: no $table table in $cell"
    }
    set text [string range $text $start end]
    if {![regexp {index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);} $text -> index_1 index_2 values]} {
        error "$path: the $table table of $cell cannot be read"
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    set value [lindex [split [string trim [lindex $rows $row] \"] ,] $column]
    return [list [string trim [lindex [split $index_1 ,] $row]] [string trim [lindex [split $index_2 ,] $column]] [string trim $value]]
}

set inverter [description inv_1 "input A\noutput Y {!A}"]
set majority [description maj3_1 "input A B C\noutput X {(A&B) | (B&C) | (A&C)}"]
set celement [description celem2k_1 "input A B\nstate IQ {A B} {L L : - : L, H H : - : H, L H : - : N, H L : - : N}\noutput Y {IQ}"]

# Arc descriptions
test char-arcs-inverter {an inverter has one falling and one rising event, negative unate} -body {
    set events [arcs::events $inverter A]
    list [lmap e $events {list [dict get $e edge] [dict get $e out_edge]}] [arcs::sense $events]
} -result {{{rise fall} {fall rise}} negative_unate}

test char-arcs-majority {each voter input moves X in two side states, positive unate} -body {
    set events [arcs::events $majority A]
    list [llength $events] [lsort -unique [lmap e $events {dict get $e side}]] [arcs::sense $events]
} -result {4 {{B 0 C 1} {B 1 C 0}} positive_unate}

test char-arcs-xor {an exclusive or is non-unate} -body {
    arcs::sense [arcs::events [arcs::load $cases/xor.arcs xor2_1] A]
} -result non_unate

test char-arcs-celement {the C-element's events carry the other input as their condition} -body {
    lmap e [arcs::events $celement A] {list [dict get $e edge] [dict get $e when] [dict get $e present]}
} -result {{fall !B 1} {rise B 0}}

test char-arcs-celement-sequence {the C-element's steps set its state before each measured edge} -body {
    set events [arcs::events $celement A]
    set state 0
    set checks {}
    foreach step [arcs::sequence $celement $events] {
        set state [arcs::next_state $celement [dict get $step vector] $state]
        if {[dict get $step event] ne ""} {
            lappend checks [list [dict get $step event] $state]
        }
    }
    set checks
} -result {{0 0} {1 1}}

test char-arcs-unknown {an unknown command stops the reader with the cell's name} -body {
    arcs::load $cases/unknown.arcs bad_1
} -returnCodes error -match glob -result {bad_1: *unknown command 'ouput'}

test char-arcs-garbled {a stray character in a function stops the reader} -body {
    arcs::load $cases/garbled.arcs bad_1
} -returnCodes error -match glob -result {bad_1: function 'A & $B' has '$'*}

test char-arcs-short-row {a state row short of a level stops the reader} -body {
    arcs::load $cases/short_row.arcs bad_1
} -returnCodes error -match glob -result {*has 1 levels for 2 inputs}

test char-arcs-no-output {a description with no output stops the reader} -body {
    arcs::load $cases/no_output.arcs bad_1
} -returnCodes error -match glob -result {bad_1: * names no output}

test char-arcs-zero-drive {a drive of zero stops the reader} -body {
    arcs::load $cases/zero_drive.arcs bad_1
} -returnCodes error -match glob -result {*drive takes one positive number}

test char-arcs-missing {a missing description stops the reader with the cell's name} -body {
    arcs::load $cases/none.arcs gone_1
} -returnCodes error -match glob -result {gone_1: cannot read the arc description*}

# Pins against the netlist
test char-pins-missing {a pin that the netlist lacks stops the characteriser, naming the cell} -body {
    exec [info nameofexecutable] char/char.tcl --cells $cases/cells --build $cases/badpin badpin_1
} -returnCodes error -match glob -result {*badpin_1: the arc description names pin Z, which the netlist lacks*}

test char-pins-extra {a netlist port that the description does not name is an error} -body {
    deck::check_pins $inverter {A Y Z VPWR VGND VPB VNB}
} -returnCodes error -match glob -result {inv_1: the netlist has port Z*}

test char-pins-good {the extracted inverter's ports match its description} -body {
    deck::check_pins $inverter {A Y VPWR VGND VPB VNB}
} -result {}

# Table points
test char-timing-ramp {the full ramp is the slew over the 20 to 80 % share} -body {
    lassign [deck::timing 0.15 0.008 1] ramp step largest
    list [format %.4g $ramp] [format %.4g $step] [format %.3g $largest]
} -result {2.5e-10 1.89e-09 1e-11}

set events [arcs::events $inverter A]
set steps [arcs::sequence $inverter $events]

test char-figures-energy {a rising output's energy leaves out leakage and the load's charge} -body {
    # Rising event 1 at slew 0.15 ns, load 8 fF: the ramp starts at step 2 (3.78 ns), its middle is at 3.905 ns
    set row [list 2 2 1 4.0e-9 3.9e-9 4.1e-9 -20e-15 -3e-15 -1e-10 1.8]
    set figures [char::figures $inverter $events $steps $row $typical 0.15 0.008]
    # 1.8 * (20e-15 - 1e-10 * 1.89e-9) - 8e-15 * 1.8^2 = 36e-15 - 0.00034e-15 - 25.92e-15 pJ
    lmap key {delay slew energy capacitance} {format %.5g [dict get $figures $key]}
} -result {0.095 0.2 0.01008 0.0016667}

test char-figures-settled {an output just inside the settling band is taken} -body {
    set row [list 2 2 1 4.0e-9 3.9e-9 4.1e-9 -20e-15 -3e-15 -1e-10 [expr {1.8 * 0.981}]]
    dict size [char::figures $inverter $events $steps $row $typical 0.15 0.008]
} -result 4

test char-figures-unsettled {an output just past the settling band is refused} -body {
    set row [list 2 2 1 4.0e-9 3.9e-9 4.1e-9 -20e-15 -3e-15 -1e-10 [expr {1.8 * 0.979}]]
    char::figures $inverter $events $steps $row $typical 0.15 0.008
} -returnCodes error -match glob -result {*not settled*}

test char-table-complete {a whole table is read} -body {
    set tables [char::pin_tables $inverter $typical $events $steps [fake_rows $inverter $events $steps {0.1 0.2}]]
    set group [lindex [dict get $tables timing] 0]
    list [dict get $group sense] [format %.3f [lindex [dict get $group tables fall delay] 4 4]] [format %.3f [lindex [dict get $group tables rise delay] 0 0]]
} -result {negative_unate 0.100 0.200}

test char-table-past-slew {a result one index past the slew grid is refused} -body {
    set rows [fake_rows $inverter $events $steps {0.1 0.2}]
    lset rows end 0 5
    char::pin_tables $inverter $typical $events $steps $rows
} -returnCodes error -match glob -result {*is out of the table}

test char-table-past-load {a result one index past the load grid is refused} -body {
    set rows [fake_rows $inverter $events $steps {0.1 0.2}]
    lset rows end 1 5
    char::pin_tables $inverter $typical $events $steps $rows
} -returnCodes error -match glob -result {*is out of the table}

test char-table-past-event {a result for an event the deck does not have is refused} -body {
    set rows [fake_rows $inverter $events $steps {0.1 0.2}]
    lset rows end 2 2
    char::pin_tables $inverter $typical $events $steps $rows
} -returnCodes error -match glob -result {*is out of the table}

test char-table-missing {a deck that lost one point is refused} -body {
    char::pin_tables $inverter $typical $events $steps [fake_rows $inverter $events $steps {0.1 0.2} {3 1 0}]
} -returnCodes error -match glob -result {inv_1: 49 of 50 results came back}

# Slowest side state
test char-slowest-first {the slower event is kept when it comes first, with its own slew} -body {
    set worst [char::slowest [list {delay 0.3 slew 0.05 energy 1} {delay 0.2 slew 0.09 energy 2}]]
    list [dict get $worst delay] [dict get $worst slew] [dict get $worst energy]
} -result {0.3 0.05 1}

test char-slowest-last {the slower event is kept when it comes last, with its own slew} -body {
    set worst [char::slowest [list {delay 0.2 slew 0.09 energy 2} {delay 0.3 slew 0.05 energy 1}]]
    list [dict get $worst delay] [dict get $worst slew] [dict get $worst energy]
} -result {0.3 0.05 1}

test char-slowest-none {picking from no event is an error} -body {
    char::slowest {}
} -returnCodes error -result {no event to pick from}

set voter_events [arcs::events $majority A]
set voter_steps [arcs::sequence $majority $voter_events]

test char-side-state-first {the voter's table takes the slower side state when it is listed first} -body {
    # Events: B=0 C=1 rise and fall, then B=1 C=0 rise and fall
    set tables [char::pin_tables $majority $typical $voter_events $voter_steps [fake_rows $majority $voter_events $voter_steps {0.30 0.25 0.20 0.15}]]
    set group [lindex [dict get $tables timing] 0]
    lmap edge {rise fall} {format %.3f [lindex [dict get $group tables $edge delay] 2 2]}
} -result {0.300 0.250}

test char-side-state-last {the voter's table takes the slower side state when it is listed last} -body {
    set tables [char::pin_tables $majority $typical $voter_events $voter_steps [fake_rows $majority $voter_events $voter_steps {0.20 0.15 0.30 0.25}]]
    set group [lindex [dict get $tables timing] 0]
    list {*}[lmap edge {rise fall} {format %.3f [lindex [dict get $group tables $edge delay] 2 2]}] \
        [format %.3f [lindex [dict get $group tables rise slew] 2 2]]
} -result {0.300 0.250 0.030}

test char-celement-groups {the C-element's rise and fall sit in groups of their own condition} -body {
    set c_events [arcs::events $celement A]
    set c_steps [arcs::sequence $celement $c_events]
    set tables [char::pin_tables $celement $typical $c_events $c_steps [fake_rows $celement $c_events $c_steps {0.4 0.3}]]
    lmap group [dict get $tables timing] {list [dict get $group when] [dict keys [dict get $group tables]] [dict get $group sense]}
} -result {{!B fall positive_unate} {B rise positive_unate}}

# ngspice output
test char-results-good {result lines read as rows of numbers} -body {
    deck::results "noise\nchar: point 0 1 2 1e-9\nchar: point 1 1 0 -2.5E-10\n" point 4
} -result {{0 1 2 1e-9} {1 1 0 -2.5E-10}}

test char-results-garbled {a garbled number is an error} -body {
    deck::results "char: point 0 1 2 1e-9x\n" point 4
} -returnCodes error -match glob -result {*no number}

test char-results-nan {a nan from ngspice is an error} -body {
    deck::results "char: point 0 1 2 nan\n" point 4
} -returnCodes error -match glob -result {*no number}

test char-results-short {a line short of a field, as from a failed measure, is an error} -body {
    deck::results "char: point 0 1 2 \n" point 4
} -returnCodes error -match glob -result {*has 3 fields, expected 4}

test char-log-error {an ngspice error line fails the deck} -body {
    kit::check_log "Error: measure  d0  when(WHEN) : out of interval\n$deck::last_line\n" deck.sp $deck::last_line
} -returnCodes error -match glob -result {ngspice reported a problem in deck.sp*}

test char-log-unfinished {a log without the deck's last line fails the deck} -body {
    kit::check_log "char: point 0 0 0 1\n" deck.sp $deck::last_line
} -returnCodes error -result {ngspice did not finish deck.sp}

# Leakage
set states [deck::leakage_states $celement]

test char-leakage-states {the C-element leaks in six states, two of them held either way} -body {
    lmap state $states {list [arcs::condition [lindex $state 0]] [lindex $state 1]}
} -result {{!A&!B 0} {!A&B 0} {!A&B 1} {A&!B 0} {A&!B 1} {A&B 1}}

test char-leakage-power {leakage is the supply current times the supply, in nW, with the state in its condition} -body {
    set rows {}
    set index 0
    foreach state $states level {0 0 1.8 0 1.8 1.8} {
        lappend rows [list $index -1e-10 $level]
        incr index
    }
    set result [char::leakage $celement $typical $states $rows]
    list [dict get [lindex $result 2] when] [format %.3f [dict get [lindex $result 2] power]]
} -result {!A&B&Y 0.180}

test char-leakage-wrong-level {an output at the wrong rail in a leakage state is an error} -body {
    char::leakage $inverter $typical [deck::leakage_states $inverter] {{0 -1e-10 1.8} {1 -1e-10 1.8}}
} -returnCodes error -match glob -result {inv_1: with A the output Y is 1.800 V, expected 0.000 V}

test char-leakage-missing {a lost leakage state is an error} -body {
    char::leakage $inverter $typical [deck::leakage_states $inverter] {{0 -1e-10 1.8}}
} -returnCodes error -result {inv_1: 1 of 2 leakage states came back}

# Corners
test char-corners-limits {the sign-off corners are read from the limits file} -body {
    lmap corner [kit::read_corners signoff/tilqa.limits.toml] {kit::library_name tilqa $corner}
} -result {tilqa_tt_025C_1v80 tilqa_ss_100C_1v60}

test char-corners-cold {a corner below zero is named with an n} -body {
    kit::library_name tilqa {name cold process ff vdd 1.95 temp -40}
} -result tilqa_ff_n40C_1v95

test char-corners-missing {a corner without its supply is an error} -body {
    kit::read_corners $cases/limits_missing.toml
} -returnCodes error -match glob -result {*the corner has no vdd}

test char-corners-garbled {a supply that is no number is an error} -body {
    kit::read_corners $cases/limits_garbled.toml
} -returnCodes error -match glob -result {*'1.8 V' is neither a number nor a string}

test char-corners-none {a limits file without corners is an error} -body {
    kit::read_corners $cases/limits_none.toml
} -returnCodes error -match glob -result {*has no \[\[corner\]\]}

test char-corners-nokit {a process the kit lacks stops the characteriser} -body {
    kit::model_lines $library nokit
} -returnCodes error -match glob -result {*has no section 'nokit'}

# Liberty writer against a golden file
test char-liberty-golden {an inverter's library matches the golden file line for line} -body {
    set tables [char::pin_tables $inverter $typical $events $steps [fake_rows $inverter $events $steps {0.1 0.2}]]
    set leakage [char::leakage $inverter $typical [deck::leakage_states $inverter] {{0 -1e-12 1.8} {1 -2e-10 0}}]
    set entry [dict create description $inverter area 5.6304 pins [dict create A $tables] leakage $leakage]
    set lines [split [liberty::library tilqa_tt_025C_1v80 $typical [list $entry] $deck::slews] \n]
    set channel [open $cases/inv_golden.lib]
    set golden [split [read $channel] \n]
    close $channel
    set difference ""
    for {set index 0} {$index < max([llength $lines], [llength $golden])} {incr index} {
        if {[lindex $lines $index] ne [lindex $golden $index]} {
            set difference "line [expr {$index + 1}]: '[lindex $lines $index]' against '[lindex $golden $index]'"
            break
        }
    }
    set difference
} -result {}

# Verilog
test char-verilog-specify {the model gets the table's middle delay of each edge} -body {
    set tables [char::pin_tables $inverter $typical $events $steps [fake_rows $inverter $events $steps {0.1 0.2}]]
    set text [verilog::model cells/inv_1/inv_1.v inv_1 [dict create A $tables]]
    list [string match "// inv_1, generated by char/char.tcl*" $text] [regexp -inline {\(A => Y\) = \([^)]*\);} $text]
} -result {1 {{(A => Y) = (0.2000, 0.1000);}}}

test char-verilog-two-modules {a behaviour with two endmodule lines is refused} -body {
    set path [file join $scratch two.v]
    set channel [open $path w]
    puts $channel "module a;\nendmodule\nmodule b;\nendmodule"
    close $channel
    verilog::model $path two_1 {}
} -returnCodes error -match glob -result {two_1: * exactly one endmodule line}

# One inv_1 delay against a deck written apart from the characteriser
test char-inv-deck {inv_1's Liberty delays at 0.15 ns and 8 fF agree with an independent deck within 2 %} -body {
    set netlist [file normalize build/extracted/inv_1.spice]
    if {![file readable $netlist]} {
        error "no extracted inv_1 netlist: run make characterise first"
    }
    set deck [file join $scratch inv_1_delay.sp]
    set channel [open $cases/inv_1_delay.sp]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set channel [open $deck w]
    puts $channel [join [concat [lrange $lines 0 0] [kit::model_lines $library tt] [list ".include $netlist"] [lrange $lines 1 end]] \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    regexp -line {^fall_delay\s*=\s*(\S+)} $output -> fall
    regexp -line {^rise_delay\s*=\s*(\S+)} $output -> rise

    lassign [liberty_value liberty/tilqa_tt_025C_1v80.lib inv_1 cell_fall 2 2] slew load table_fall
    lassign [liberty_value liberty/tilqa_tt_025C_1v80.lib inv_1 cell_rise 2 2] - - table_rise
    puts "char: inv_1 at $slew ns, $load pF: deck fall [format %.4f [expr {$fall * 1e9}]] rise [format %.4f [expr {$rise * 1e9}]] ns, Liberty fall $table_fall rise $table_rise ns"

    # Rise and fall differ by more than twice the tolerance, so a swap cannot pass
    list [expr {$slew == 0.15 && $load == 0.008}] \
        [expr {abs($table_fall / ($fall * 1e9) - 1) < 0.02}] \
        [expr {abs($table_rise / ($rise * 1e9) - 1) < 0.02}] \
        [expr {abs($table_rise / $table_fall - 1) > 0.04}]
} -result {1 1 1 1}

cd $root
file delete -force $scratch
tcltest::cleanupTests
