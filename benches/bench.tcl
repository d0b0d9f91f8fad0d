# Corner bench helpers

source [file join [file dirname [file normalize [info script]]] .. char kit.tcl]
source [file join [file dirname [file normalize [info script]]] .. char deck.tcl]

namespace eval bench {
    variable processes {tt ss ff sf fs}
    variable temps {-40 25 100}
    variable supplies {1.6 1.95}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Name the waveform file of one condition
proc bench::wave_name {process temp vdd} {
    return [format "%s_%s_%s.txt" $process [string map {- m} $temp] [string map {. v} $vdd]]
}

# Write a piecewise-linear source from its first level and its edges, {start_ns level} each
proc bench::pwl {first edges ramp_ns} {
    set level $first
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach edge $edges {
        lassign $edge start next
        if {$next == $level} {
            continue
        }
        lappend points [format %gn $start] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %gn [expr {$start + $ramp_ns}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Write the control lines that run one process at every temperature and supply
proc bench::sweep {process folder stop_ns step_ps probes} {
    variable temps
    variable supplies
    set lines [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    foreach temp $temps {
        foreach vdd $supplies {
            # Set the temperature after reset, because reset brings back the deck's own
            lappend lines "alterparam vdd=$vdd" "reset" "option temp=$temp"
            lappend lines [format "tran %gp %gn" $step_ps $stop_ns]
            lappend lines "wrdata [file join $folder [wave_name $process $temp $vdd]] [join $probes]"
            lappend lines "echo corners: ran $process $temp $vdd"
        }
    }
    lappend lines "echo corners: deck done" ".endc" ".end"
    return $lines
}

# Read a waveform written by wrdata, whose columns must be the given ones
proc bench::read_wave {path columns} {
    variable number
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set width [llength $columns]
    set rows {}
    set last -1
    set count 0
    foreach line [split $text \n] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$count == 1 && [lindex $fields 0] eq "time"} {
            if {$fields ne $columns} {
                error "$path: unexpected columns '$fields'"
            }
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $count: expected $width numbers, found '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $count: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "$path line $count: time runs backwards"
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
proc bench::value_at {rows column time} {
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
proc bench::crossing {rows column level from to direction} {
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

# Check a cell's leading ports in a netlist
proc bench::check_ports {path cell ports} {
    set found [string toupper [deck::ports $path $cell]]
    if {[lrange $found 0 [expr {[llength $ports] - 1}]] ne $ports} {
        error "$cell in $path has ports '$found', expected $ports"
    }
}

# Read what signoff hands a command: the netlist, the folder and the kit's model library
proc bench::settings {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    return [dict create netlist [file normalize $env(SIGNOFF_NETLIST)] folder $folder \
        library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
}

# Write and run the deck of one process, and refuse a log that shows a problem
proc bench::run_process {process text folder stem} {
    variable temps
    variable supplies
    set deck [file join $folder ${stem}_$process.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Clear old waveforms, because ngspice goes on after a failed wrdata
    foreach temp $temps {
        foreach vdd $supplies {
            file delete [file join $folder [wave_name $process $temp $vdd]]
        }
    }

    # Run from the deck's folder, so that ngspice leaves its model reports there
    set log [file join $folder ${stem}_$process.log]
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
}
