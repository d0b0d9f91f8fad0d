# Corner bench tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/celem2k_corners.tcl
set cases tests/cases/corners
set columns {time v(a) v(b) v(y)}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's models cannot be read"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Build an ideal waveform for a walk: inputs ramp at each step, Y follows after its delay
proc ideal_wave {vectors vdd delays {levels {}}} {
    set step [expr {$corners::step_ns * 1e-9}]
    set ramp [expr {$corners::ramp_ns * 1e-9}]
    set edge 20e-12
    set rows {}
    set y 0
    set previous {0 0}
    set delay_index 0
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lassign [lindex $vectors $index] a b
        lassign $previous old_a old_b
        set start [expr {$index * $step}]
        set old_y $y
        set y [corners::next_y $a $b $y]
        set level [expr {$old_y * $vdd}]
        if {[dict exists $levels $index]} {
            set level [dict get $levels $index]
        }
        lappend rows [list $start [expr {$old_a * $vdd}] [expr {$old_b * $vdd}] [expr {$old_y * $vdd}]]
        lappend rows [list [expr {$start + $ramp}] [expr {$a * $vdd}] [expr {$b * $vdd}] $level]
        if {$y != $old_y} {
            set delay [lindex $delays $delay_index]
            incr delay_index
            if {$delay ne "never"} {
                set cross [expr {$start + $ramp / 2 + $delay * 1e-9}]
                lappend rows [list [expr {$cross - $edge / 2}] [expr {$a * $vdd}] [expr {$b * $vdd}] [expr {$old_y * $vdd}]]
                lappend rows [list [expr {$cross + $edge / 2}] [expr {$a * $vdd}] [expr {$b * $vdd}] [expr {$y * $vdd}]]
            } else {
                set y $old_y
            }
        } elseif {[dict exists $levels $index]} {
            set y_end [dict get $levels $index]
            lappend rows [list [expr {$start + $step - 1e-12}] [expr {$a * $vdd}] [expr {$b * $vdd}] $y_end]
            lappend rows [list [expr {$start + $step}] [expr {$a * $vdd}] [expr {$b * $vdd}] $y_end]
            set previous [list $a $b]
            continue
        }
        lappend rows [list [expr {$start + $step}] [expr {$a * $vdd}] [expr {$b * $vdd}] [expr {$y * $vdd}]]
        set previous [list $a $b]
    }
    return $rows
}

# Keep only the figures of a judgement
proc figures {result} {
    set list {}
    foreach name {y_rise_ns y_fall_ns hold_high_ratio hold_low_ratio logic_errors} {
        set value [dict get $result $name]
        if {![string is integer $value]} {
            set value [format %.4f $value]
        }
        lappend list $value
    }
    return $list
}

set sequence {{0 0} {1 0} {1 1} {1 0} {0 0} {0 1} {1 1} {0 1} {0 0}}

# C-element function and the walk
test corners-next {the C-element follows equal inputs and holds otherwise} -body {
    set out {}
    foreach y {0 1} {
        foreach vector {{0 0} {0 1} {1 0} {1 1}} {
            lappend out [corners::next_y {*}$vector $y]
        }
    }
    set out
} -result {0 0 0 1 0 1 1 1}

test corners-walk-covers {the walk takes every input change from every state} -body {
    set taken {}
    set state {0 0 0}
    set vectors [corners::walk]
    foreach vector [lrange $vectors 1 end] {
        lassign $vector a b
        if {$vector ne [lrange $state 0 1]} {
            lappend taken [list $state $vector]
        }
        set state [list $a $b [corners::next_y $a $b [lindex $state 2]]]
    }
    list [lindex $vectors 0] [llength [lsort -unique $taken]] [llength $vectors]
} -result {{0 0} 18 24}

test corners-walk-changes {every step of the walk changes an input} -body {
    set vectors [corners::walk]
    set repeats 0
    for {set index 1} {$index < [llength $vectors]} {incr index} {
        if {[lindex $vectors $index] eq [lindex $vectors [expr {$index - 1}]]} {
            incr repeats
        }
    }
    set repeats
} -result 0

# Kit model sections
test corners-models-kit {the sf section of the kit names its own parameter file} -body {
    set lines [kit::model_lines $library sf]
    list [llength [lsearch -all -glob $lines "*parameters_fet_sf.spice"]] [llength [lsearch -all -glob $lines "*_fs.spice"]]
} -result {1 0}

test corners-models-paths {relative includes are made absolute and quotes dropped} -body {
    set lines [kit::model_lines $cases/models.lib fast]
    list [lindex $lines 0] [file tail [lindex $lines 1]] [file pathtype [lindex [lindex $lines 1] 1]] [lindex $lines 2]
} -result {{.param corner_factor=1} fast.spice absolute {.include /absolute/shared.spice}}

test corners-models-nokit {a section the library lacks is an error} -body {
    kit::model_lines $library nokit
} -returnCodes error -match glob -result {*has no section 'nokit'}

test corners-models-empty {a section that includes no model file is an error} -body {
    kit::model_lines $cases/models.lib bare
} -returnCodes error -match glob -result {*includes no model file}

test corners-models-open {a section without .endl is an error} -body {
    kit::model_lines $cases/models.lib open
} -returnCodes error -match glob -result {*has no .endl}

test corners-models-unknown {a line other than .param or .include is an error} -body {
    kit::model_lines $cases/models.lib nested
} -returnCodes error -match glob -result {*does not know: '.lib other.lib tt'}

test corners-models-missing {a missing library is an error} -body {
    kit::model_lines $cases/none.lib sf
} -returnCodes error -match glob -result {cannot read the model library*}

# Waveform reader
test corners-wave-good {a wrdata file reads as rows of four numbers} -body {
    bench::read_wave $cases/good.txt $columns
} -result {{0.0e+00 0.0 0.0 0.0} {1.0e-09 0.0 0.0 0.0}}

test corners-wave-missing {a missing waveform is an error} -body {
    bench::read_wave $cases/none.txt $columns
} -returnCodes error -match glob -result {no waveform*}

test corners-wave-nan {a nan from ngspice is an error} -body {
    bench::read_wave $cases/garbled.txt $columns
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test corners-wave-text {a garbled number is an error} -body {
    bench::read_wave $cases/text.txt $columns
} -returnCodes error -match glob -result {*line 3: '1.0x' is not a number}

test corners-wave-short {a row with a missing column is an error} -body {
    bench::read_wave $cases/short_row.txt $columns
} -returnCodes error -match glob -result {*line 3: expected 4 numbers*}

test corners-wave-backwards {time that runs backwards is an error} -body {
    bench::read_wave $cases/backwards.txt $columns
} -returnCodes error -match glob -result {*line 3: time runs backwards}

test corners-wave-columns {columns in another order are an error} -body {
    bench::read_wave $cases/columns.txt $columns
} -returnCodes error -match glob -result {*unexpected columns*}

test corners-wave-one {a single point is an error} -body {
    bench::read_wave $cases/one_point.txt $columns
} -returnCodes error -match glob -result {*fewer than two points}

# Crossings and interpolation
test corners-crossing {a rising crossing is interpolated between points} -body {
    set rows {{0 0 0 0} {1e-9 0 0 1.0} {2e-9 0 0 1.8}}
    format %.4e [bench::crossing $rows 3 0.9 0 3e-9 rise]
} -result 9.0000e-10

test corners-crossing-none {no crossing in the window gives an empty result} -body {
    set rows {{0 0 0 0} {1e-9 0 0 1.0} {2e-9 0 0 1.8}}
    list [bench::crossing $rows 3 0.9 0 3e-9 fall] [bench::crossing $rows 3 1.9 0 3e-9 rise]
} -result {{} {}}

test corners-value {a value between points is interpolated} -body {
    bench::value_at {{0 0 0 0} {2e-9 0 0 1.0}} 3 0.5e-9
} -result 0.25

# Judging a walk
test corners-judge-delays {rise and fall delays are taken from the last input edge} -body {
    figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5}] $sequence 1.8]
} -result {0.3000 0.5000 1.0000 0.0000 0}

test corners-judge-worst-rise-first {the slower rise is kept when it comes first} -body {
    figures [corners::judge [ideal_wave $sequence 1.8 {0.7 0.2 0.3 0.4}] $sequence 1.8]
} -result {0.7000 0.4000 1.0000 0.0000 0}

test corners-judge-worst-rise-last {the slower rise is kept when it comes last} -body {
    figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.2 0.7 0.4}] $sequence 1.8]
} -result {0.7000 0.4000 1.0000 0.0000 0}

test corners-judge-worst-fall-both {the slower fall is kept in both orders} -body {
    list [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.9 0.3 0.4}] $sequence 1.8]] 1] \
        [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.4 0.3 0.9}] $sequence 1.8]] 1]
} -result {0.9000 0.9000}

test corners-judge-hold-high {the lowest stored 1 is kept in both orders} -body {
    list [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {3 1.53 7 1.71}] $sequence 1.8]] 2] \
        [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {3 1.71 7 1.53}] $sequence 1.8]] 2]
} -result {0.8500 0.8500}

test corners-judge-hold-low {the highest stored 0 is kept in both orders} -body {
    list [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {1 0.27 5 0.09}] $sequence 1.8]] 3] \
        [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {1 0.09 5 0.27}] $sequence 1.8]] 3]
} -result {0.1500 0.1500}

test corners-judge-settle-inside {a stored 1 just inside the 10 % band is no logic error} -body {
    lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {3 1.621}] $sequence 1.8]] 4
} -result 0

test corners-judge-settle-past {a stored 1 just past the 10 % band is a logic error} -body {
    lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {3 1.619}] $sequence 1.8]] 4
} -result 1

test corners-judge-stored-0-past {a stored 0 just past the 10 % band is a logic error} -body {
    list [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {1 0.179}] $sequence 1.8]] 4] \
        [lindex [figures [corners::judge [ideal_wave $sequence 1.8 {0.3 0.5 0.3 0.5} {1 0.181}] $sequence 1.8]] 4]
} -result {0 1}

test corners-judge-no-fall {a Y that never falls gives no number and counts as wrong} -body {
    set result [corners::judge [ideal_wave $sequence 1.6 {0.3 never 0.3 0.5}] $sequence 1.6]
    list [dict get $result y_fall_ns] [expr {[dict get $result logic_errors] > 0}] [lindex [dict get $result notes] 0]
} -result {1e9 1 {no Y fall within step 4}}

test corners-judge-no-input-edge {a walk whose inputs never move is an error} -body {
    set rows {}
    for {set ns 0} {$ns <= 45} {incr ns} {
        lappend rows [list [expr {$ns * 1e-9}] 0 0 0]
    }
    corners::judge $rows $sequence 1.8
} -returnCodes error -match glob -result {input B has no edge in step 2}

# Netlist ports
test corners-netlist-ports {a netlist with the ports out of order is an error} -body {
    set path [file join $scratch swapped.spice]
    set channel [open $path w]
    puts $channel ".subckt celem2k_1 B A Y VPWR VGND VPB VNB\n.ends"
    close $channel
    corners::check_netlist $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*expected A B Y VPWR VGND VPB VNB}

test corners-netlist-missing {a netlist without the cell is an error} -body {
    corners::check_netlist $cases/good.txt
} -returnCodes error -match glob -result {*has no subcircuit celem2k_1}

# The command as signoff runs it
proc run_command {netlist} {
    global env scratch
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) [file join $scratch command]
    set code [catch {exec tclsh benches/celem2k_corners.tcl 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    file delete -force [file join $scratch command]
    return [list $code [lindex [lsearch -all -inline [split $output \n] corners:*] end]]
}

test corners-command-no-netlist {the command fails without a netlist} -body {
    run_command [file join $scratch none.spice]
} -match glob -result {1 {corners: celem2k_1: cannot read the netlist*}}

test corners-command-bad-model {the command fails on a model the kit lacks} -body {
    set path [file join $scratch broken.spice]
    set channel [open $path w]
    puts $channel ".subckt celem2k_1 A B Y VPWR VGND VPB VNB\nxm1 Y A VGND VNB sky130_fd_pr__nfet_nokit L=0.15 W=0.42\n.ends"
    close $channel
    run_command $path
} -cleanup {
    file delete $path
} -match glob -result {1 {corners: ngspice failed on *}}

test corners-log-error {a log with an ngspice error is refused although the deck ran to its end} -body {
    kit::check_log "No. of Data Rows : 261\nError: no such vector y\ncorners: deck done\n" deck.sp "corners: deck done"
} -returnCodes error -result {ngspice reported a problem in deck.sp: 'Error: no such vector y'}

test corners-log-timestep {a log with a failed time step is refused} -body {
    kit::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-09\ncorners: deck done\n" deck.sp "corners: deck done"
} -returnCodes error -match glob -result {ngspice reported a problem in deck.sp: 'doAnalyses*}

test corners-log-unfinished {a log without the deck's last line is refused} -body {
    kit::check_log "No. of Data Rows : 261\ncorners: ran sf -40 1.6\n" deck.sp "corners: deck done"
} -returnCodes error -result {ngspice did not finish deck.sp}

test corners-log-good {a clean log passes} -body {
    kit::check_log "No. of Data Rows : 261\ncorners: deck done\n" deck.sp "corners: deck done"
} -result {}

# Second simulation: the keeper deck's own measures on the same netlist
test corners-against-keeper-deck {the walk's delays match the keeper deck's at sf, -40 C, 1.6 V} -body {
    set netlist [file normalize build/schem/celem2k_1.spice]
    corners::check_netlist $netlist
    set models [kit::model_lines $library sf]
    set bench::temps {-40}
    set bench::supplies {1.6}

    # Run the walk's deck on the keeper deck's input sequence
    set folder [file join $scratch walk]
    file mkdir $folder
    set deck [file join $folder walk.sp]
    set channel [open $deck w]
    puts -nonewline $channel [corners::deck sf $models $netlist $folder $sequence]
    close $channel
    cd $folder
    exec ngspice -b $deck >[file join $folder walk.log] 2>@1
    set walk [corners::judge [bench::read_wave [file join $folder [bench::wave_name sf -40 1.6]] $columns] $sequence 1.6]

    # Run the keeper deck with its own .meas lines
    set channel [open [file join $root benches celem2k_keeper.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [file join $folder keeper.sp]
    set channel [open $deck w]
    puts $channel "* keeper deck at sf\n[join $models \n]\n.include $netlist\n.temp -40\n.param vdd=1.6\n.control\nset num_threads=1\nrun\n.endc"
    puts $channel [join $body \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    cd $root
    regexp -line {^y_rise_ns\s*=\s*(\S+)} $output -> rise
    regexp -line {^y_fall_ns\s*=\s*(\S+)} $output -> fall

    # Compare within 2 %, so that a swapped edge or a factor of 2 fails
    set out {}
    foreach figure {y_rise_ns y_fall_ns} reference [list $rise $fall] {
        set value [dict get $walk $figure]
        lappend out [expr {abs($value - $reference) / $reference < 0.02}]
    }
    lappend out [expr {$fall / $rise > 1.5}]
    puts "keeper deck: rise $rise ns, fall $fall ns; walk: [dict get $walk y_rise_ns] ns, [dict get $walk y_fall_ns] ns"
    set out
} -cleanup {
    cd $root
    file delete -force [file join $scratch walk]
    set bench::temps {-40 25 100}
    set bench::supplies {1.6 1.95}
} -result {1 1 1}

tcltest::cleanupTests
file delete -force $scratch
