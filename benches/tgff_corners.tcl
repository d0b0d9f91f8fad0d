# tgff_1 over every process corner

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval flop {
    variable cell tgff_1
    variable ports {D CLK Q VPWR VGND VPB VNB}
    variable columns {time v(d) v(clk) v(q)}

    # Bit taken at each rising edge: single bits, runs of three and five, and both edges after a run
    variable bits {0 1 0 1 1 1 0 0 0 0 0 1 1 1 1 1 0 1 0 0}

    # Cycles whose D pulses to the other level and back while CLK is low, and while it is high
    variable low_pulses {2 4 8 12 15 19}
    variable high_pulses {1 3 5 9 10 13 17}

    # Cycle timing in ns from the falling clock edge that opens it
    variable period_ns 10.0
    variable data_ns 1.0
    variable low_pulse_ns {2.0 3.0}
    variable rise_ns 5.0
    variable high_pulse_ns {7.5 8.5}
    variable ramp_ns 0.1
    variable settle_ns 2.0
    variable sample_lead_ns 0.1
    variable step_ps 10
    variable load_ff 5

    # A sample farther than this share of the supply from the expected rail is wrong
    variable band 0.1
}

# Give the start of each rising clock edge, and one more for the end of the last cycle
proc flop::rises {} {
    variable bits
    variable period_ns
    variable rise_ns
    set result {}
    for {set k 0} {$k <= [llength $bits]} {incr k} {
        lappend result [expr {$k * $period_ns + $rise_ns}]
    }
    return $result
}

# List the clock edges
proc flop::clock_edges {} {
    variable bits
    variable period_ns
    variable rise_ns
    set edges {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set start [expr {$k * $period_ns}]
        if {$k > 0} {
            lappend edges [list $start 0]
        }
        lappend edges [list [expr {$start + $rise_ns}] 1]
    }
    lappend edges [list [expr {[llength $bits] * $period_ns}] 0]
    return $edges
}

# List the data edges: each bit early in its cycle, then the pulses away from the rising edge
proc flop::data_edges {} {
    variable bits
    variable low_pulses
    variable high_pulses
    variable period_ns
    variable data_ns
    variable low_pulse_ns
    variable high_pulse_ns
    set edges {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set start [expr {$k * $period_ns}]
        set bit [lindex $bits $k]
        lappend edges [list [expr {$start + $data_ns}] $bit]
        foreach cycles [list $low_pulses $high_pulses] times [list $low_pulse_ns $high_pulse_ns] {
            if {$k in $cycles} {
                lassign $times away back
                lappend edges [list [expr {$start + $away}] [expr {!$bit}]] [list [expr {$start + $back}] $bit]
            }
        }
    }
    return $edges
}

# Give the window after each edge in which Q must hold, and the time it is sampled
proc flop::windows {} {
    variable settle_ns
    variable sample_lead_ns
    set rises [rises]
    set result {}
    for {set k 0} {$k < [llength $rises] - 1} {incr k} {
        set next [lindex $rises [expr {$k + 1}]]
        lappend result [list [expr {[lindex $rises $k] + $settle_ns}] $next [expr {$next - $sample_lead_ns}]]
    }
    return $result
}

# Write the cell, its load and its sources
proc flop::circuit {netlist} {
    variable cell
    variable ramp_ns
    variable load_ff
    set lines {}
    if {$netlist ne ""} {
        lappend lines ".include $netlist"
    }
    lappend lines "xdut d clk q vpwr 0 vpwr 0 $cell" "cload q 0 ${load_ff}f" "vsupply vpwr 0 {vdd}"
    lappend lines "vd d 0 [bench::pwl [lindex $flop::bits 0] [data_edges] $ramp_ns]"
    lappend lines "vclk clk 0 [bench::pwl 0 [clock_edges] $ramp_ns]"
    return $lines
}

# Write the sign-off deck, whose measures judge the same samples and windows as judge
proc flop::signoff_deck {} {
    variable cell
    variable bits
    variable band
    variable step_ps
    variable ramp_ns
    variable load_ff
    set stop [lindex [rises] end]
    set lines [list "* $cell flop bench" "* Written by benches/tgff_corners.tcl --deck, which also runs it at every process corner" ""]
    lappend lines "* Place the cell with a ${load_ff} fF load and drive it with [format %g [expr {$ramp_ns * 1e3}]] ps ramps"
    lappend lines {*}[circuit ""] "" [format ".tran %gp %gn" $step_ps $stop] ""

    lappend lines "* Sample Q before each next rising edge and count the samples off their rail"
    set wrong {}
    set k 0
    foreach bit $bits window [windows] {
        lassign $window from to sample
        lappend lines [format ".meas tran s%d find v(q) at=%gn" $k $sample]
        lappend lines [format ".meas tran w%d param='abs(s%d - %d*vdd) > %g*vdd ? 1 : 0'" $k $k $bit $band]
        lappend wrong w$k
        incr k
    }
    lappend lines ".meas tran wrong_samples param='[join $wrong +]'" ""

    lappend lines "* Find the largest Q excursion from its rail between edges, as a share of the supply"
    set previous ""
    set k 0
    foreach bit $bits window [windows] {
        lassign $window from to sample
        lappend lines [format ".meas tran hi%d max v(q) from=%gn to=%gn" $k $from $to]
        lappend lines [format ".meas tran lo%d min v(q) from=%gn to=%gn" $k $from $to]
        lappend lines [format ".meas tran x%d param='max(abs(hi%d - %d*vdd), abs(lo%d - %d*vdd))/vdd'" $k $k $bit $k $bit]
        if {$previous eq ""} {
            set previous x$k
        } elseif {$k < [llength $bits] - 1} {
            lappend lines ".meas tran m$k param='max($previous, x$k)'"
            set previous m$k
        } else {
            lappend lines ".meas tran q_excursion_ratio param='max($previous, x$k)'"
        }
        incr k
    }
    lappend lines "" ".end"
    return [join $lines \n]\n
}

# Write the deck that runs one process at every temperature and supply
proc flop::corner_deck {process models netlist folder} {
    variable cell
    variable columns
    variable step_ps
    set lines [list "* $cell at process corner $process" {*}$models]
    lappend lines ".param vdd=[lindex $bench::supplies 0]" {*}[circuit $netlist]
    lappend lines {*}[bench::sweep $process $folder [lindex [rises] end] $step_ps [lrange $columns 1 end]]
    return [join $lines \n]\n
}

# Judge one waveform: wrong samples, the largest excursion between edges, the slowest clock-to-Q
proc flop::judge {rows vdd} {
    variable bits
    variable band
    set result [dict create wrong_samples 0 q_excursion_ratio "" clock_to_q_ns "" notes {}]
    set half [expr {$vdd / 2.0}]
    set rises [rises]
    set previous ""
    foreach bit $bits window [windows] rise [lrange $rises 0 end-1] {
        lassign $window from to sample
        set from [expr {$from * 1e-9}]
        set to [expr {$to * 1e-9}]
        set sample [expr {$sample * 1e-9}]
        set rail [expr {$bit * $vdd}]

        # Compare the sample with the bit
        set value [bench::value_at $rows 3 $sample]
        if {abs($value - $rail) > $band * $vdd} {
            dict incr result wrong_samples
            dict lappend result notes [format "edge at %g ns: Q %.3f V, expected %d" $rise $value $bit]
        }

        # Find the excursion from the rail over the window
        set excursion ""
        foreach row $rows {
            set t [lindex $row 0]
            if {$t < $from} {
                continue
            }
            if {$t > $to} {
                break
            }
            set distance [expr {abs([lindex $row 3] - $rail) / $vdd}]
            if {$excursion eq "" || $distance > $excursion} {
                set excursion $distance
            }
        }
        if {$excursion eq ""} {
            error "no waveform point between [format %g $from] s and [format %g $to] s"
        }
        set worst [dict get $result q_excursion_ratio]
        if {$worst eq "" || $excursion > $worst} {
            dict set result q_excursion_ratio $excursion
        }

        # Time Q from the clock where it changes
        if {$previous ne "" && $bit != $previous} {
            set start [expr {$rise * 1e-9}]
            set clock [bench::crossing $rows 2 $half $start $from rise]
            if {$clock eq ""} {
                error "CLK has no rising edge at [format %g $rise] ns"
            }
            set q [bench::crossing $rows 3 $half $clock $from [expr {$bit ? "rise" : "fall"}]]
            if {$q ne ""} {
                set delay [expr {($q - $clock) * 1e9}]
                set slowest [dict get $result clock_to_q_ns]
                if {$slowest eq "" || $delay > $slowest} {
                    dict set result clock_to_q_ns $delay
                }
            }
        }
        set previous $bit
    }
    return $result
}

# Run every process and print the figures for signoff
proc flop::main {arguments} {
    variable cell
    variable ports
    variable columns

    # Write the sign-off deck only
    if {[llength $arguments] > 0} {
        if {[llength $arguments] != 2 || [lindex $arguments 0] ne "--deck"} {
            error "usage: tclsh benches/tgff_corners.tcl \[--deck FILE\]"
        }
        set channel [open [lindex $arguments 1] w]
        puts -nonewline $channel [signoff_deck]
        close $channel
        puts "corners: wrote [lindex $arguments 1]"
        return
    }

    set settings [bench::settings]
    set netlist [dict get $settings netlist]
    set folder [dict get $settings folder]
    bench::check_ports $netlist $cell $ports
    puts "corners: [llength $flop::bits] rising edges, D pulsed in [llength $flop::low_pulses] low and [llength $flop::high_pulses] high clock phases"

    foreach process $bench::processes {
        set models [kit::model_lines [dict get $settings library] $process]
        bench::run_process $process [corner_deck $process $models $netlist $folder] $folder tgff

        # Judge each condition and print its figures
        foreach temp $bench::temps {
            foreach vdd $bench::supplies {
                set rows [bench::read_wave [file join $folder [bench::wave_name $process $temp $vdd]] $columns]
                set result [judge $rows $vdd]
                set delay [dict get $result clock_to_q_ns]
                puts [format "corners: %s %4s C %.2f V: %d of %d samples wrong, Q excursion %.4f, slowest clock-to-Q %s" \
                    $process $temp $vdd [dict get $result wrong_samples] [llength $flop::bits] \
                    [dict get $result q_excursion_ratio] [expr {$delay eq "" ? "none" : [format "%.3f ns" $delay]}]]
                foreach note [dict get $result notes] {
                    puts "corners:   $note"
                }
                foreach figure {wrong_samples q_excursion_ratio} {
                    puts "$figure = [dict get $result $figure]"
                }
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flop::main $argv} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
