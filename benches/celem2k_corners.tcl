# celem2k_1 over every process corner

source [file join [file dirname [file normalize [info script]]] .. char kit.tcl]

namespace eval corners {
    variable processes {tt ss ff sf fs}
    variable temps {-40 25 100}
    variable supplies {1.6 1.95}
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
    set level [lindex $vectors 0 $index]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set step 1} {$step < [llength $vectors]} {incr step} {
        set next [lindex $vectors $step $index]
        if {$next == $level} {
            continue
        }
        set start [expr {$step * $step_ns}]
        lappend points [format %gn $start] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %gn [expr {$start + $ramp_ns}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Name the waveform file of one condition
proc corners::wave_name {process temp vdd} {
    return [format "%s_%s_%s.txt" $process [string map {- m} $temp] [string map {. v} $vdd]]
}

# Write the deck that runs one process at every temperature and supply
proc corners::deck {process models netlist folder vectors} {
    variable temps
    variable supplies
    variable step_ns
    variable load_ff
    variable cell

    set stop [expr {[llength $vectors] * $step_ns}]
    set lines [list "* $cell at process corner $process" {*}$models]
    lappend lines ".include $netlist" ".param vdd=[lindex $supplies 0]"
    lappend lines "xdut a b y vpwr 0 vpwr 0 $cell" "cload y 0 ${load_ff}f" "vsupply vpwr 0 {vdd}"
    lappend lines "va a 0 [pwl $vectors 0]" "vb b 0 [pwl $vectors 1]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    foreach temp $temps {
        foreach vdd $supplies {
            # Set the temperature after reset, because reset brings back the deck's own
            lappend lines "alterparam vdd=$vdd" "reset" "option temp=$temp"
            lappend lines [format "tran 20p %gn" $stop]
            lappend lines "wrdata [file join $folder [wave_name $process $temp $vdd]] v(a) v(b) v(y)"
            lappend lines "echo corners: ran $process $temp $vdd"
        }
    }
    lappend lines "echo corners: deck done" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a waveform written by wrdata: time, A, B and Y
proc corners::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set last -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$number == 1 && [lindex $fields 0] eq "time"} {
            if {$fields ne {time v(a) v(b) v(y)}} {
                error "$path: unexpected columns '$fields'"
            }
            continue
        }
        if {[llength $fields] != 4} {
            error "$path line $number: expected 4 numbers, found '$line'"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "$path line $number: time runs backwards"
        }
        set last $time
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# Interpolate one column at a time
proc corners::value_at {rows column time} {
    set previous [lindex $rows 0]
    if {$time < [lindex $previous 0]} {
        error "time $time is before the waveform starts"
    }
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "time $time is after the waveform ends"
}

# Find the first crossing of a level in a window, rising or falling
proc corners::crossing {rows column level from to direction} {
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from} {
            set previous $row
            continue
        }
        if {$t > $to} {
            break
        }
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            set crossed [expr {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)}]
            if {$crossed} {
                set t0 [lindex $previous 0]
                set crossing [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v1 - $v0)}]
                if {$crossing >= $from} {
                    return $crossing
                }
            }
        }
        set previous $row
    }
    return ""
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
                set time [crossing $rows $column $half $start $end $direction]
                if {$time eq ""} {
                    error "input [lindex {- A B} $column] has no edge in step $index"
                }
                if {$trigger eq "" || $time > $trigger} {
                    set trigger $time
                }
            }
            set direction [expr {$y ? "rise" : "fall"}]
            set target [crossing $rows 3 $half $trigger $end $direction]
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
        set final [value_at $rows 3 $end]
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
    if {![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "the netlist $path has no subcircuit $cell"
    }
    set ports [string toupper [string trim $ports]]
    if {[lrange $ports 0 6] ne {A B Y VPWR VGND VPB VNB}} {
        error "$cell in $path has ports '$ports', expected A B Y VPWR VGND VPB VNB"
    }
}

# Run every process and print the figures for signoff
proc corners::main {} {
    variable missing
    variable processes
    variable temps
    variable supplies
    global env

    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    check_netlist $netlist
    set vectors [walk]
    puts "corners: walk of [llength $vectors] input vectors"

    foreach process $processes {
        # Write and run the deck of one process
        set deck [file join $folder corners_$process.sp]
        set channel [open $deck w]
        puts -nonewline $channel [deck $process [kit::model_lines $library $process] $netlist $folder $vectors]
        close $channel

        # Clear old waveforms, because ngspice goes on after a failed wrdata
        foreach temp $temps {
            foreach vdd $supplies {
                file delete [file join $folder [wave_name $process $temp $vdd]]
            }
        }

        # Run from the deck's folder, so that ngspice leaves its model reports there
        set log [file join $folder corners_$process.log]
        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b $deck >$log 2>@1} message]
        cd $here
        if {$failed} {
            error "ngspice failed on $deck: $message"
        }
        set channel [open $log]
        set output [read $channel]
        close $channel
        kit::check_log $output $deck "corners: deck done"

        # Judge each condition and print its figures
        foreach temp $temps {
            foreach vdd $supplies {
                set rows [read_wave [file join $folder [wave_name $process $temp $vdd]]]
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
