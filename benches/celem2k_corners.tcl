# celem2k_1 over every process corner

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval corners {
    variable step_ns 5.0
    variable ramp_ns 0.05
    variable load_ff 10
    variable settle 0.1
    variable missing 1e9
    variable cell celem2k_1
}

# Give the C-element's next output
proc corners::next_y {a b y} {
    if {$a == $b} {
        return $a
    }
    return $y
}

# Walk the input vectors so that every state meets every other input vector
proc corners::walk {} {
    set inputs {{0 0} {0 1} {1 0} {1 1}}
    set untaken [dict create]
    foreach state {{0 0 0} {1 1 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1}} {
        foreach vector $inputs {
            if {$vector ne [lrange $state 0 1]} {
                dict set untaken [list $state $vector] 1
            }
        }
    }

    set state {0 0 0}
    set vectors [list {0 0}]
    while {[dict size $untaken] > 0} {
        # Take an untaken edge from here, or the first step towards one
        set chosen ""
        foreach vector $inputs {
            if {[dict exists $untaken [list $state $vector]]} {
                set chosen $vector
                break
            }
        }
        if {$chosen eq ""} {
            set chosen [first_step_to_untaken $state $untaken $inputs]
        }
        dict unset untaken [list $state $chosen]
        lassign $chosen a b
        set state [list $a $b [next_y $a $b [lindex $state 2]]]
        lappend vectors $chosen
    }
    return $vectors
}

# Find the first input vector of a shortest path to a state with an untaken edge
proc corners::first_step_to_untaken {start untaken inputs} {
    set queue [list [list $start ""]]
    set seen [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue head]
        lassign $head state first
        foreach vector $inputs {
            if {$vector eq [lrange $state 0 1]} {
                continue
            }
            if {$state ne $start && [dict exists $untaken [list $state $vector]]} {
                return $first
            }
            lassign $vector a b
            set next [list $a $b [next_y $a $b [lindex $state 2]]]
            if {$next in $seen} {
                continue
            }
            lappend seen $next
            lappend queue [list $next [expr {$first eq "" ? $vector : $first}]]
        }
    }
    error "no untaken edge can be reached from state $start"
}

# Write one input as a piecewise-linear source in the deck's vdd
proc corners::pwl {vectors index} {
    variable step_ns
    variable ramp_ns
    set edges {}
    for {set step 1} {$step < [llength $vectors]} {incr step} {
        lappend edges [list [expr {$step * $step_ns}] [lindex $vectors $step $index]]
    }
    return [bench::pwl [lindex $vectors 0 $index] $edges $ramp_ns]
}

# Write the deck that runs one process at every temperature and supply
proc corners::deck {process models netlist folder vectors} {
    variable step_ns
    variable load_ff
    variable cell

    set stop [expr {[llength $vectors] * $step_ns}]
    set lines [list "* $cell at process corner $process" {*}$models]
    lappend lines ".include $netlist" ".param vdd=[lindex $bench::supplies 0]"
    lappend lines "xdut a b y vpwr 0 vpwr 0 $cell" "cload y 0 ${load_ff}f" "vsupply vpwr 0 {vdd}"
    lappend lines "va a 0 [pwl $vectors 0]" "vb b 0 [pwl $vectors 1]"
    lappend lines {*}[bench::sweep $process $folder $stop 20 {v(a) v(b) v(y)}]
    return [join $lines \n]\n
}

# Judge one waveform against the walk: delays, stored levels and settled logic
proc corners::judge {rows vectors vdd} {
    variable step_ns
    variable settle
    variable missing

    set step [expr {$step_ns * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set result [dict create y_rise_ns "" y_fall_ns "" hold_high_ratio "" hold_low_ratio "" logic_errors 0 steps 0 notes {}]
    lassign [lindex $vectors 0] a b
    set y [next_y $a $b 0]
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lassign [lindex $vectors $index] a b
        set start [expr {$index * $step}]
        set end [expr {$start + $step}]
        set previous_y $y
        set y [next_y $a $b $y]

        # Time a Y edge from the last input edge
        if {$index > 0 && $y != $previous_y} {
            set trigger ""
            lassign [lindex $vectors [expr {$index - 1}]] old_a old_b
            foreach column {1 2} old [list $old_a $old_b] new [list $a $b] {
                if {$old == $new} {
                    continue
                }
                set direction [expr {$new ? "rise" : "fall"}]
                set time [bench::crossing $rows $column $half $start $end $direction]
                if {$time eq ""} {
                    error "input [lindex {- A B} $column] has no edge in step $index"
                }
                if {$trigger eq "" || $time > $trigger} {
                    set trigger $time
                }
            }
            set direction [expr {$y ? "rise" : "fall"}]
            set target [bench::crossing $rows 3 $half $trigger $end $direction]
            set figure [expr {$y ? "y_rise_ns" : "y_fall_ns"}]
            if {$target eq ""} {
                set delay $missing
                dict lappend result notes "no Y $direction within step $index"
            } else {
                set delay [expr {($target - $trigger) * 1e9}]
            }
            set worst [dict get $result $figure]
            if {$worst eq "" || $delay > $worst} {
                dict set result $figure $delay
            }
        }

        # Find the stored level while the inputs differ
        if {$a != $b} {
            set extreme ""
            foreach row $rows {
                set t [lindex $row 0]
                if {$t < $start} {
                    continue
                }
                if {$t > $end} {
                    break
                }
                set level [expr {[lindex $row 3] / $vdd}]
                if {$extreme eq "" || ($y ? $level < $extreme : $level > $extreme)} {
                    set extreme $level
                }
            }
            if {$extreme eq ""} {
                error "no waveform point in step $index"
            }
            set figure [expr {$y ? "hold_high_ratio" : "hold_low_ratio"}]
            set worst [dict get $result $figure]
            if {$worst eq "" || ($y ? $extreme < $worst : $extreme > $worst)} {
                dict set result $figure $extreme
            }
        }

        # Check that Y settled within the band of its rail
        set final [bench::value_at $rows 3 $end]
        dict incr result steps
        if {abs($final - $y * $vdd) > $settle * $vdd} {
            dict incr result logic_errors
            dict lappend result notes [format "step %d (A=%d B=%d): Y %.3f V, expected %d" $index $a $b $final $y]
        }
    }
    foreach figure {y_rise_ns y_fall_ns hold_high_ratio hold_low_ratio} {
        if {[dict get $result $figure] eq ""} {
            error "the walk gave no $figure"
        }
    }
    return $result
}

# Check the cell's ports in a netlist
proc corners::check_netlist {path} {
    variable cell
    bench::check_ports $path $cell {A B Y VPWR VGND VPB VNB}
}

# Run every process and print the figures for signoff
proc corners::main {} {
    variable missing

    set settings [bench::settings]
    set netlist [dict get $settings netlist]
    set folder [dict get $settings folder]
    check_netlist $netlist
    set vectors [walk]
    puts "corners: walk of [llength $vectors] input vectors"

    foreach process $bench::processes {
        set models [kit::model_lines [dict get $settings library] $process]
        bench::run_process $process [deck $process $models $netlist $folder $vectors] $folder corners

        # Judge each condition and print its figures
        foreach temp $bench::temps {
            foreach vdd $bench::supplies {
                set rows [bench::read_wave [file join $folder [bench::wave_name $process $temp $vdd]] {time v(a) v(b) v(y)}]
                set result [judge $rows $vectors $vdd]
                set delays {}
                foreach figure {y_rise_ns y_fall_ns} {
                    set delay [dict get $result $figure]
                    lappend delays [expr {$delay == $missing ? "none" : [format "%.3f ns" $delay]}]
                }
                puts [format "corners: %s %4s C %.2f V: rise %s, fall %s, high %.3f, low %.3f, %d of %d steps wrong" \
                    $process $temp $vdd {*}$delays [dict get $result hold_high_ratio] [dict get $result hold_low_ratio] \
                    [dict get $result logic_errors] [dict get $result steps]]
                foreach note [dict get $result notes] {
                    puts "corners:   $note"
                }
                foreach figure {y_rise_ns y_fall_ns hold_high_ratio hold_low_ratio logic_errors} {
                    puts "$figure = [dict get $result $figure]"
                }
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
