# Flip-flop characterisation

namespace eval seq {
    # Push-out of clock-to-Q that marks a setup, hold or pulse width
    variable push_out 0.1

    # Bisection: resolution in s, and the widenings allowed when a seeded bracket misses
    variable resolution 1e-12
    variable widenings 4

    # Half width of a seeded bracket: a floor in s, plus a share of the change in ramp
    variable seed_floor 30e-12
    variable seed_share 0.2

    # A wide search reaches this far in s beyond the two half ramps, and every searched edge
    # stays this clear of the next clock edge
    variable reach 0.5e-9
    variable clearance 0.3e-9

    # The narrowest pulse holds the rail this long, so that its edges never meet
    variable rail_time 1e-12

    # Setup bends along data slew and hold along clock slew, well away from a straight line between the
    # delay tables' slews, so each constraint table takes these points along its bending axis
    variable bend_slews {0.01 0.04 0.07 0.1 0.15 0.2 0.27 0.35 0.5 0.6 0.7 0.9 1.1 1.3 1.5}

    # Raise every setup and hold value written by this guard, in ns: between the bend points a bilinear
    # reading still lies up to 3 ps under ngspice, and at slow clock edges the flop misses D within 2 ps
    # under the push-out separation
    variable guard 0.003
}

# Give the clock slews and the data slews of a setup or hold table
proc seq::constraint_index {kind} {
    variable bend_slews
    switch -- $kind {
        setup {return [list $deck::slews $bend_slews]}
        hold {return [list $bend_slews $deck::slews]}
        default {error "there is no constraint table of kind '$kind'"}
    }
}

# Give the slews of the pulse width tables: the smallest, middle and largest of the delay tables
proc seq::pulse_slews {{slews ""}} {
    if {$slews eq ""} {
        set slews $deck::slews
    }
    return [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end]]
}

# Give a flop's description, refusing what the characteriser does not handle
proc seq::flop {description} {
    set cell [dict get $description cell]
    set flop [arcs::flop_of $description]
    if {$flop eq ""} {
        error "$cell: the arc description has no flop"
    }
    if {[dict get $flop next] ne [dict get $flop data]} {
        error "$cell: the characteriser takes a next state equal to the data pin, not '[dict get $flop next]'"
    }
    if {[llength [dict get $description inputs]] != 2 || [llength [dict get $description outputs]] != 1} {
        error "$cell: the characteriser takes a flop with a clock, a data pin and one output"
    }
    return $flop
}

# Give the clock levels of a flop: idle, then after the active edge
proc seq::clock_levels {flop} {
    return [expr {[dict get $flop edge] eq "rise" ? {0 1} : {1 0}}]
}

# Give the output's level for a stored value
proc seq::output_level {description stored} {
    set output [lindex [dict get $description outputs] 0]
    return [arcs::output_level $description $output [dict create] $stored]
}

# Pick the largest value of a list, refusing an empty one
proc seq::largest {values} {
    if {[llength $values] == 0} {
        error "no value to pick from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Steps of the clock deck: capture 0, then 1, then 0, with quiet edges between
proc seq::clock_steps {description} {
    set flop [flop $description]
    lassign [clock_levels $flop] idle active
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set plan {
        {idle 0 ""} {active 0 ""} {idle 0 ""}
        {idle 1 data_rise} {active 1 q_rise} {idle 1 clock_idle} {active 1 clock_active} {idle 1 clock_idle}
        {idle 0 data_fall} {active 0 q_fall} {idle 0 clock_idle} {active 0 clock_active} {idle 0 clock_idle}
    }
    set steps {}
    set stored ""
    foreach entry $plan {
        lassign $entry phase level role
        if {$phase eq "active"} {
            set stored $level
        }
        set vector [dict create $clock [set $phase] $data $level]
        set moved [expr {[llength $steps] == 0 ? "" : ([dict get [lindex $steps end] vector $clock] != [dict get $vector $clock] ? $clock : $data)}]
        lappend steps [dict create vector $vector role $role stored $stored pin $moved]
    }
    return $steps
}

# Give the start of each step of the clock deck at one point, then its end; only the steps that move the
# output wait for the load to settle
proc seq::clock_times {steps slew_ns load_pf drive} {
    lassign [deck::timing $slew_ns $load_pf $drive] ramp long largest
    lassign [deck::timing $slew_ns 0 $drive] - short
    set starts {}
    set time 0.0
    foreach entry $steps {
        lappend starts $time
        set time [expr {$time + ([dict get $entry role] in {q_rise q_fall} ? $long : $short)}]
    }
    return [list $starts $time $ramp $largest]
}

# Write a piecewise-linear wave of one input through steps that start at the given times
proc seq::step_wave {steps starts pin ramp vdd} {
    set level [dict get [lindex $steps 0] vector $pin]
    set points [list 0 [expr {$level * $vdd}]]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set next [dict get [lindex $steps $k] vector $pin]
        if {$next == $level} {
            continue
        }
        lappend points [format %.9g [lindex $starts $k]] [expr {$level * $vdd}]
        lappend points [format %.9g [expr {[lindex $starts $k] + $ramp}]] [expr {$next * $vdd}]
        set level $next
    }
    return [join $points " "]
}

# Write the clock deck: every clock slew and load runs the whole sequence of steps
proc seq::clock_deck {description corner models netlist ports slews loads} {
    set cell [dict get $description cell]
    set output [lindex [dict get $description outputs] 0]
    set vdd [dict get $corner vdd]
    set steps [clock_steps $description]
    set drive [dict get $description drive]
    set lines [deck::head "$cell clock to output at [dict get $corner name]" $models $netlist $corner $description $ports ""]
    foreach input [dict get $description inputs] {
        lappend lines "v_[string tolower $input] [deck::net $input] 0 pwl(0 0 1 0)"
    }
    set node "v([deck::net $output])"
    set load_name c_[string tolower $output]
    lappend lines "$load_name [deck::net $output] 0 1e-15"
    lappend lines ".control" "set num_threads=1"

    set count [llength $steps]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lassign [clock_times $steps [lindex $slews $i] [lindex $loads $j] $drive] starts stop ramp largest
            foreach input [dict get $description inputs] {
                lappend lines "alter @v_[string tolower $input]\[pwl\] = \[ [step_wave $steps $starts $input $ramp $vdd] \]"
            }
            lappend lines [format "alter %s %.6g" $load_name [expr {[lindex $loads $j] * 1e-12}]]
            lappend lines [format "tran %.6g %.9g 0 %.6g" $largest [expr {$stop + 10 * $largest}] $largest]
            for {set k 1} {$k < $count} {incr k} {
                set entry [lindex $steps $k]
                set role [dict get $entry role]
                if {$role eq ""} {
                    continue
                }
                set start [format %.9g [lindex $starts $k]]
                set next [expr {$k + 1 < $count ? [lindex $starts [expr {$k + 1}]] : $stop}]
                set end [format %.9g $next]
                set quiet [format %.9g [expr {$next - 0.1 * ($next - $start)}]]
                set source "v_[string tolower [dict get $entry pin]]"
                lappend lines "meas tran q$k integ i(vsupply) from=$start to=$end"
                lappend lines "meas tran c$k integ i($source) from=$start to=$end"
                lappend lines "meas tran l$k avg i(vsupply) from=$quiet to=$end"
                lappend lines "meas tran f$k find $node at=$end"
                if {$role ni {q_rise q_fall}} {
                    lappend lines "echo \"char: step $i $j $k \$&q$k \$&c$k \$&l$k \$&f$k\""
                    continue
                }

                # Measure the output edge only once it has crossed, so that a dead flop is named
                set direction [expr {$role eq "q_rise" ? "rise" : "fall"}]
                set half [expr {$vdd * $deck::output_threshold / 100.0}]
                set test [expr {$direction eq "rise" ? "gt" : "lt"}]
                lappend lines "if f$k $test $half"
                lappend lines [format "meas tran d%d when %s=%.6g %s=1 td=%s" $k $node $half $direction $start]
                lappend lines [format "meas tran a%d when %s=%.6g %s=1 td=%s" $k $node [expr {$vdd * $deck::slew_lower / 100.0}] $direction $start]
                lappend lines [format "meas tran b%d when %s=%.6g %s=1 td=%s" $k $node [expr {$vdd * $deck::slew_upper / 100.0}] $direction $start]
                lappend lines "echo \"char: edge $i $j $k \$&d$k \$&a$k \$&b$k \$&q$k \$&c$k \$&l$k \$&f$k\""
                lappend lines "else" "echo \"char: never $i $j $k \$&f$k\"" "end"
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "echo \"$deck::last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Refuse a deck whose flop never followed its data
proc seq::check_capture {cell output} {
    foreach line [split $output \n] {
        if {[regexp {^char: never (\S+) (\S+) (\S+)(?: (\S+))?} $line -> i j k level]} {
            error "$cell: the output stays at $level V through a clock edge that should move it (point $i $j, step $k), so the flop never captures"
        }
    }
}

# Build the clock-to-output tables, the pins' energies and capacitances from the clock deck's rows
proc seq::clock_tables {description corner slews loads edge_rows step_rows} {
    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    set flop [flop $description]
    set steps [clock_steps $description]
    set drive [dict get $description drive]
    set points [dict create]
    foreach {tag rows size} [list edge $edge_rows 10 step $step_rows 7] {
        foreach row $rows {
            if {[llength $row] != $size} {
                error "$cell: clock row '$row' has [llength $row] fields, expected $size"
            }
            lassign $row i j k
            if {![string is integer -strict $i] || ![string is integer -strict $j] || ![string is integer -strict $k]
                    || $i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads] || $k < 1 || $k >= [llength $steps]} {
                error "$cell: clock row '$row' is out of the table"
            }
            set role [dict get [lindex $steps $k] role]
            if {($tag eq "edge") != ($role in {q_rise q_fall})} {
                error "$cell: clock row '$row' is no $tag row"
            }
            dict set points "$i $j $k" $row
        }
    }
    set expected 0
    foreach entry $steps {
        if {[dict get $entry role] ne ""} {
            incr expected
        }
    }
    set expected [expr {$expected * [llength $slews] * [llength $loads]}]
    if {[dict size $points] != $expected} {
        error "$cell: [dict size $points] of $expected clock results came back"
    }

    # Work out each step's figures
    set figures [dict create]
    dict for {key row} $points {
        lassign $key i j k
        set entry [lindex $steps $k]
        set role [dict get $entry role]
        set load [lindex $loads $j]
        lassign [clock_times $steps [lindex $slews $i] $load $drive] starts stop ramp
        set next [expr {$k + 1 < [llength $steps] ? [lindex $starts [expr {$k + 1}]] : $stop}]
        set step [expr {$next - [lindex $starts $k]}]
        if {$role in {q_rise q_fall}} {
            lassign $row - - - delay_time low_time high_time charge input_charge leak final
        } else {
            lassign $row - - - charge input_charge leak final
        }
        set level [seq::output_level $description [dict get $entry stored]]
        set rail [expr {$level * $vdd}]
        if {abs($final - $rail) > $deck::settle_band * $vdd} {
            error [format "%s: step %d (%s) at slew %g ns, load %g pF: the output ends at %.4f V, not settled at %g V" \
                $cell $k $role [lindex $slews $i] $load $final $rail]
        }
        set energy [expr {-$vdd * ($charge - $leak * $step)}]
        if {$role eq "q_rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        set result [dict create role $role energy [expr {$energy * 1e12}] \
            capacitance [expr {abs($input_charge) / $vdd * 1e12}]]
        if {$role in {q_rise q_fall}} {
            set input_time [expr {[lindex $starts $k] + $ramp * $deck::input_threshold / 100.0}]
            dict set result delay [expr {($delay_time - $input_time) * 1e9}]
            dict set result slew [expr {abs($high_time - $low_time) * 1e9}]
        }
        dict set figures $key $result
    }

    # Clock-to-output tables, one for each output edge
    set tables [dict create]
    foreach {edge role} {rise q_rise fall q_fall} {
        set k [lsearch -exact [lmap s $steps {dict get $s role}] $role]
        foreach figure {delay slew energy} {
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set values {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend values [dict get $figures "$i $j $k" $figure]
                }
                lappend rows $values
            }
            dict set tables $edge $figure $rows
        }
    }

    # Pin energies over slew at the middle load, the mean over the steps of each pin edge
    lassign [clock_levels $flop] idle active
    set clock_edges [expr {$active ? {clock_active rise clock_idle fall} : {clock_active fall clock_idle rise}}]
    set middle_load [expr {[llength $loads] / 2}]
    set middle_slew [expr {[llength $slews] / 2}]
    set power [dict create]
    foreach {pin pairs} [list [dict get $flop clock] $clock_edges [dict get $flop data] {data_rise rise data_fall fall}] {
        foreach {role edge} $pairs {
            set values {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set sum 0.0
                set count 0
                dict for {key entry} $figures {
                    lassign $key ki kj
                    if {$ki == $i && $kj == $middle_load && [dict get $entry role] eq $role} {
                        set sum [expr {$sum + [dict get $entry energy]}]
                        incr count
                    }
                }
                lappend values [expr {$sum / $count}]
            }
            dict set power $pin $edge $values
        }
    }

    # Pin capacitance at the table's middle, the larger over the steps of each pin edge
    set capacitance [dict create]
    foreach pin [list [dict get $flop clock] [dict get $flop data]] {
        foreach edge {rise fall} {
            set values {}
            dict for {key entry} $figures {
                lassign $key ki kj k
                set previous [dict get [lindex $steps [expr {$k - 1}]] vector]
                set now [dict get [lindex $steps $k] vector]
                if {$ki != $middle_slew || $kj != $middle_load || [dict get $previous $pin] == [dict get $now $pin]} {
                    continue
                }
                if {([dict get $now $pin] == 1) == ($edge eq "rise")} {
                    lappend values [dict get $entry capacitance]
                }
            }
            dict set capacitance $pin $edge [largest $values]
        }
    }
    return [dict create tables $tables power $power capacitance $capacitance]
}

# Write one search as control lines: check both ends, widen a missed bracket, then bisect
# The trial script runs with the set variable x holding the value to try, and leaves the vector ok.
proc seq::search {key low high steps trial {floor ""}} {
    variable widenings
    set lines [list "* search $key" "let t = $low" {set low = "$&t"} "let t = $high" {set high = "$&t"} "set least = 0"]
    if {$floor ne ""} {
        lappend lines "let t = $floor" {set floor = "$&t"} {let width = ($high) - ($low)}
        lappend lines {let t = ($low) lt ($floor)} "if t" {set low = "$floor"} "end"
        lappend lines {let t = ($high) le ($low)} "if t" {let t = ($low) + width} {set high = "$&t"} "end"
    }
    set try_high [list {set x = "$high"} {*}$trial "if ok" "set pass_high = 1" "else" "set pass_high = 0" "end" "destroy all"]
    set try_low [list {set x = "$low"} {*}$trial "if ok" "set pass_low = 1" "else" "set pass_low = 0" "end" "destroy all"]
    lappend lines {*}$try_high {*}$try_low

    # Widen towards the boundary, keeping the end already tried
    if {$floor ne ""} {
        lappend lines {let t = ($pass_low eq 1) and ($low eq $floor)} "if t" "set least = 1" "end"
    }
    lappend lines "repeat $widenings"
    lappend lines {let t = (($pass_high eq 0) or ($pass_low eq 1)) and ($least eq 0)} "if t"
    lappend lines {let width = ($high) - ($low)}
    lappend lines {if $pass_high eq 0}
    lappend lines {set low = "$high"} {let t = ($high) + 2 * width} {set high = "$&t"} "set pass_low = 0" {*}$try_high
    lappend lines "else"
    lappend lines {set high = "$low"} {let t = ($low) - 2 * width} {set low = "$&t"} "set pass_high = 1"
    if {$floor ne ""} {
        lappend lines {let t = ($low) lt ($floor)} "if t" {set low = "$floor"} "end"
    }
    lappend lines {*}$try_low
    if {$floor ne ""} {
        lappend lines {let t = ($pass_low eq 1) and ($low eq $floor)} "if t" "set least = 1" "end"
    }
    lappend lines "end" "end" "end"

    # Bisect a bracket that holds the boundary
    lappend lines {let t = ($pass_high eq 1) and ($pass_low eq 0)} "if t" "repeat $steps"
    lappend lines {let t = (($low) + ($high)) / 2} {set x = "$&t"} {*}$trial
    lappend lines "if ok" {set high = "$x"} "else" {set low = "$x"} "end" "destroy all" "end" "end"
    lappend lines "echo \"char: search $key \$high \$low \$pass_high \$pass_low \$least\""
    return $lines
}

# Read one search's result: the passing end, or an error when the bracket held no boundary
proc seq::found {cell fields} {
    if {[llength $fields] != 5} {
        error "$cell: search result '$fields' has [llength $fields] fields, expected 5"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase "*nan*" $field] || [string match -nocase "*inf*" $field]} {
            error "$cell: search result '$fields' has '$field', which is no number"
        }
    }
    lassign $fields high low pass_high pass_low least
    if {$least == 1 && $pass_low == 1} {
        return [list $low 0.0 least]
    }
    if {$pass_high != 1 || $pass_low != 0} {
        set reason [expr {$pass_high != 1 ? "fails at both ends" : "passes at both ends"}]
        error [format "%s: the bracket %.4g to %.4g ns holds no boundary, it %s" $cell [expr {$low * 1e9}] [expr {$high * 1e9}] $reason]
    }
    if {$high < $low} {
        error "$cell: search result '$fields' has its passing end below its failing end"
    }
    return [list $high [expr {$high - $low}] bisected]
}

# Give the step count that narrows a bracket to the resolution
proc seq::step_count {width {finest ""}} {
    variable resolution
    if {$finest eq ""} {
        set finest $resolution
    }
    return [expr {max(1, int(ceil(log($width / $finest) / log(2))))}]
}

# Write a clock waveform from edges: each {time-of-50% level}, with one ramp
proc seq::clock_wave {idle ramp vdd edges} {
    set points [list 0 [expr {$idle * $vdd}]]
    set level $idle
    foreach edge $edges {
        lassign $edge time next
        lappend points [format %.9g [expr {$time - $ramp / 2}]] [expr {$level * $vdd}]
        lappend points [format %.9g [expr {$time + $ramp / 2}]] [expr {$next * $vdd}]
        set level $next
    }
    return [join $points " "]
}

# Give the parameters and node sets that start a deck in a chosen stored state
proc seq::state_lines {description} {
    set params {}
    set lines {}
    set index 0
    foreach entry [deck::storage_nodes $description] {
        lappend params "nk_$index=0"
        lappend lines ".nodeset v(xdut.[lindex $entry 1])={nk_$index}"
        incr index
    }
    return [list [join $params] $lines]
}

# Set the node sets for an input vector and stored value; a reset must follow
proc seq::state_set {description vector present vdd} {
    set lines {}
    set index 0
    foreach entry [deck::storage_nodes $description] {
        lassign $entry latch node inverted
        set level [deck::stored_level $description $latch $vector $present]
        lappend lines "alterparam nk_$index=[expr {($inverted ? 1 - $level : $level) * $vdd}]"
        incr index
    }
    return $lines
}

# Give the geometry of one setup and hold point: searched range, spacing of clock edges, time step
proc seq::constraint_timing {clock_slew data_slew} {
    variable clearance
    variable reach
    set scale [expr {100.0 / ($deck::slew_upper - $deck::slew_lower) * 1e-9}]
    set clock_ramp [expr {$clock_slew * $scale}]
    set data_ramp [expr {$data_slew * $scale}]
    set range [expr {($clock_ramp + $data_ramp) / 2 + $reach}]
    set spacing [expr {$range + $data_ramp + $clock_ramp / 2 + $clearance}]
    set largest [expr {min(10e-12, max(0.5e-12, ($clock_ramp + $data_ramp) / 10.0))}]
    return [dict create clock_ramp $clock_ramp data_ramp $data_ramp range $range spacing $spacing largest $largest]
}

# Name what a search deck reads of the cell and the corner: flop, idle, active, cell, output, vdd,
# node, half, band, clock and data
proc seq::search_names {description corner} {
    set flop [flop $description]
    lassign [clock_levels $flop] idle active
    set output [lindex [dict get $description outputs] 0]
    set vdd [dict get $corner vdd]
    return [dict create flop $flop idle $idle active $active cell [dict get $description cell] output $output \
        vdd $vdd node "v([deck::net $output])" half [expr {$vdd * $deck::output_threshold / 100.0}] \
        band $deck::logic_band clock [dict get $flop clock] data [dict get $flop data]]
}

# Give the geometry of one setup and hold point: its timing, the clock edge, the end of the run, the clock wave,
# the transient line and the far places of both data edges
proc seq::constraint_point {names clock_slew data_slew} {
    set timing [constraint_timing $clock_slew $data_slew]
    dict with timing {}
    set g $spacing
    set edge [expr {1.5 * $g}]
    set end [expr {2.9 * $g}]
    dict set timing data_slew $data_slew
    dict set timing edge $edge
    dict set timing end $end
    dict set timing wave [clock_wave [dict get $names idle] $clock_ramp [dict get $names vdd] \
        [list [list $edge [dict get $names active]] [list [expr {$edge + $g}] [dict get $names idle]]]]
    dict set timing tran [format "tran %.6g %.9g 0 %.6g" $largest [expr {$end + 10 * $largest}] $largest]
    dict set timing arrive_far [expr {$edge - $g - $data_ramp / 2}]
    dict set timing leave_far [expr {$end + $g}]
    return $timing
}

# Give the output checks of a run that moves the output to the stored value: at its start, then at its end
proc seq::output_checks {names rising} {
    set band [dict get $names band]
    set vdd [dict get $names vdd]
    set low [format "lt %g" [expr {$band * $vdd}]]
    set high [format "gt %g" [expr {(1 - $band) * $vdd}]]
    return [expr {$rising ? [list $low $high] : [list $high $low]}]
}

# Start one point and data edge: set the old state, place both data edges far from the clock and run the
# reference; the lines that follow run only when the reference captured
proc seq::constraint_start {description names point polarity index} {
    dict with names {}
    set rising [output_level $description $polarity]
    set to [expr {$polarity ? $vdd : -$vdd}]
    set data_ramp [dict get $point data_ramp]
    set edge [dict get $point edge]
    set lines [list "* data slew [dict get $point data_slew] ns, data to $polarity"]
    lappend lines {*}[state_set $description [dict create $clock $idle $data [expr {1 - $polarity}]] [expr {1 - $polarity}] $vdd]
    lappend lines "reset" "save $node"
    lappend lines "alter @v_[string tolower $clock]\[pwl\] = \[ [dict get $point wave] \]"
    lappend lines "alter v_base dc=[expr {(1 - $polarity) * $vdd}]"
    lappend lines "alter @v_arrive\[pwl\] = \[ 0 0 [format %.9g $data_ramp] $to \]"
    lappend lines "alter @v_leave\[pwl\] = \[ 0 0 [format %.9g $data_ramp] [expr {-$to}] \]"
    lappend lines [format "alter v_arrive td=%.9g" [dict get $point arrive_far]] [format "alter v_leave td=%.9g" [dict get $point leave_far]]

    # Reference run, with both data edges far from the clock
    lassign [output_checks $names $rising] start_check end_check
    lappend lines [dict get $point tran]
    lappend lines [format "meas tran qa find %s at=%.9g" $node [expr {$edge - [dict get $point clock_ramp]}]]
    lappend lines [format "meas tran qb find %s at=%.9g" $node [dict get $point end]]
    lappend lines "let t = (qa $start_check) and (qb $end_check)"
    lappend lines "if t"
    lappend lines [format "meas tran qr when %s=%g %s=1 td=%.9g" $node $half [expr {$rising ? "rise" : "fall"}] $edge]
    lappend lines [format {let t = qr - %.9g} $edge] {set reference = "$&t"} "destroy all"
    lappend lines "echo \"char: reference $index $polarity \$reference\""
    return $lines
}

# Close one point and data edge, naming a reference run in which the flop never captured
proc seq::constraint_close {index polarity} {
    return [list "else" "echo \"char: never 0 $index $polarity \$&qb\"" "end" "destroy all"]
}

# Write the trial of one search at a point: the data edge moved to x from the clock edge, then ok set
# when the output has crossed by the pushed-out reference and is at its new rail at the end
# Setup moves the arriving edge towards the clock and hold moves the leaving one; larger values pass.
proc seq::constraint_trial {description names point polarity kind} {
    variable push_out
    dict with names {}
    set rising [output_level $description $polarity]
    lassign [output_checks $names $rising] - end_check
    set edge [dict get $point edge]
    set source [expr {$kind eq "setup" ? "arrive" : "leave"}]
    set sign [expr {$kind eq "setup" ? -1 : 1}]
    set trial [list [format {let t = %.9g + %d * ($x)} [expr {$edge - [dict get $point data_ramp] / 2}] $sign] "alter v_$source td=\$&t" [dict get $point tran]]
    lappend trial [format {let limit = %.9g + %g * ($reference)} $edge [expr {1 + $push_out}]]
    lappend trial "meas tran qa find $node at=\$&limit"
    lappend trial [format "meas tran qb find %s at=%.9g" $node [dict get $point end]]
    lappend trial [format "let ok = (qa %s %g) and (qb %s)" [expr {$rising ? "gt" : "lt"}] $half $end_check]
    return $trial
}

# Give the line that puts a search's data edge back far from the clock
proc seq::constraint_far {point kind} {
    set source [expr {$kind eq "setup" ? "arrive" : "leave"}]
    return [format "alter v_%s td=%.9g" $source [dict get $point ${source}_far]]
}

# Name a search by its kind and the edge of data or output that it moves
proc seq::search_name {kind polarity} {
    if {$kind eq "setup"} {
        return [expr {$polarity ? "setup_rise" : "setup_fall"}]
    }
    return [expr {$polarity ? "hold_fall" : "hold_rise"}]
}

# Write the head of a setup and hold deck: the cell, its clock, the data source of two moving edges and the load
proc seq::constraint_head {description corner models netlist ports title load} {
    set names [search_names $description $corner]
    dict with names {}
    lassign [state_lines $description] params nodesets
    set lines [deck::head $title $models $netlist $corner $description $ports $params]
    lappend lines "v_[string tolower $clock] [deck::net $clock] 0 pwl(0 [expr {$idle * $vdd}] 1 [expr {$idle * $vdd}])"
    lappend lines "v_base [deck::net $data] d_1 0"
    lappend lines "v_arrive d_1 d_2 pwl(0 0 1e-10 $vdd) td=1e-9"
    lappend lines "v_leave d_2 0 pwl(0 0 1e-10 -$vdd) td=2e-9"
    lappend lines "c_[string tolower $output] [deck::net $output] 0 [format %.6g [expr {$load * 1e-12}]]"
    lappend lines {*}$nodesets
    lappend lines ".control" "set num_threads=1"
    return $lines
}

# Write the setup and hold deck of one clock slew over every data slew, for the kinds asked
# Each output edge has its own run: the cell starts holding the old value with data at it, data arrives
# one spacing before the active clock edge at 1.5 spacings and leaves after the run when far from it.
proc seq::constraint_deck {description corner models netlist ports clock_slew data_slews load {kinds {setup hold}}} {
    variable seed_floor
    variable seed_share
    foreach kind $kinds {
        if {$kind ni {setup hold}} {
            error "there is no constraint search of kind '$kind'"
        }
    }
    set names [search_names $description $corner]
    set lines [constraint_head $description $corner $models $netlist $ports \
        "[dict get $names cell] [join $kinds { and }] at [dict get $corner name], clock slew $clock_slew ns" $load]

    set previous ""
    for {set j 0} {$j < [llength $data_slews]} {incr j} {
        set point [constraint_point $names $clock_slew [lindex $data_slews $j]]
        set data_ramp [dict get $point data_ramp]
        set range [dict get $point range]
        foreach polarity {1 0} {
            lappend lines {*}[constraint_start $description $names $point $polarity $j]
            foreach kind {setup hold} {
                if {$kind ni $kinds} {
                    continue
                }
                set search_name [search_name $kind $polarity]
                set trial [constraint_trial $description $names $point $polarity $kind]
                if {$previous eq ""} {
                    set low [format %.9g [expr {-$range}]]
                    set high [format %.9g $range]
                    set count [step_count [expr {2 * $range}]]
                } else {
                    set half_width [expr {$seed_floor + $seed_share * abs($data_ramp - [dict get $previous data_ramp]) / 2}]
                    set low [format {($seed_%s) - %.9g} $search_name $half_width]
                    set high [format {($seed_%s) + %.9g} $search_name $half_width]
                    set count [step_count [expr {2 * $half_width}]]
                }
                lappend lines {*}[search "$search_name $j" $low $high $count $trial]
                lappend lines "set seed_$search_name = \"\$high\""
                lappend lines [constraint_far $point $kind]
            }
            lappend lines {*}[constraint_close $j $polarity]
        }
        set previous $point
    }
    lappend lines "echo \"$deck::last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a search deck's results by name and table index, in s
proc seq::search_results {cell output names count} {
    check_capture $cell $output
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^char: search (\S+) (\S+) (.*)$} $line -> name index fields]} {
            continue
        }
        if {$name ni $names || ![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "$cell: search line '$line' is out of the table"
        }
        if {[dict exists $result $name $index]} {
            error "$cell: search line '$line' comes twice"
        }
        dict set result $name $index [lindex [found $cell [regexp -all -inline {\S+} $fields]] 0]
    }
    return $result
}

# Read a setup and hold deck: one row of values for each search of the kinds asked, over data slew, in ns
proc seq::constraint_row {cell output count {kinds {setup hold}}} {
    set wanted {}
    foreach kind $kinds {
        if {$kind ni {setup hold}} {
            error "there is no constraint search of kind '$kind'"
        }
        lappend wanted ${kind}_rise ${kind}_fall
    }
    set result [search_results $cell $output $wanted $count]
    set row [dict create]
    foreach name $wanted {
        set values {}
        for {set j 0} {$j < $count} {incr j} {
            if {![dict exists $result $name $j]} {
                error "$cell: no $name result for data slew [expr {$j + 1}] of $count"
            }
            lappend values [expr {[dict get $result $name $j] * 1e9}]
        }
        dict set row $name $values
    }
    return $row
}

# Gather a setup or hold table from the rows of its decks, one deck for each clock slew: both data edges,
# each a list of rows over clock slew of values over data slew, in ns and raised by the guard
proc seq::constraint_table {cell kind rows} {
    variable guard
    lassign [constraint_index $kind] clock_slews data_slews
    set table [dict create clock $clock_slews data $data_slews]
    foreach edge {rise fall} {
        set values {}
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            if {![dict exists $rows $i ${kind}_$edge]} {
                error "$cell: no ${kind}_$edge row for clock slew [expr {$i + 1}] of [llength $clock_slews]"
            }
            set row [dict get $rows $i ${kind}_$edge]
            if {[llength $row] != [llength $data_slews]} {
                error "$cell: the ${kind}_$edge row for clock slew [expr {$i + 1}] has [llength $row] values for [llength $data_slews] data slews"
            }
            lappend values [lmap value $row {expr {$value + $guard}}]
        }
        dict set table $edge $values
    }
    if {[dict size $rows] != [llength $clock_slews]} {
        error "$cell: [dict size $rows] $kind rows came back for [llength $clock_slews] clock slews"
    }
    return $table
}

# Write the pulse width deck over clock slews
# Each pulse has its own run, which starts with the cell holding the old value and data at the new one:
# a high pulse moves the output at its opening edge, a low pulse at its closing edge.
proc seq::pulse_deck {description corner models netlist ports slews load} {
    variable push_out
    variable seed_floor
    variable seed_share
    variable clearance
    variable rail_time
    set names [search_names $description $corner]
    dict with names {}
    set source v_[string tolower $clock]

    lassign [state_lines $description] params nodesets
    set lines [deck::head "$cell pulse width at [dict get $corner name]" $models $netlist $corner $description $ports $params]
    lappend lines "$source [deck::net $clock] 0 pwl(0 [expr {$idle * $vdd}] 1 [expr {$idle * $vdd}])"
    lappend lines "v_[string tolower $data] [deck::net $data] 0 0"
    lappend lines "c_[string tolower $output] [deck::net $output] 0 [format %.6g [expr {$load * 1e-12}]]"
    lappend lines {*}$nodesets
    lappend lines ".control" "set num_threads=1"

    set previous ""
    set scale [expr {100.0 / ($deck::slew_upper - $deck::slew_lower) * 1e-9}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set ramp [expr {[lindex $slews $i] * $scale}]
        set g [expr {2 * $ramp + 1.5e-9 + $clearance}]
        set largest [expr {min(10e-12, max(0.5e-12, $ramp / 5.0))}]
        set opening [expr {0.5 * $g}]
        set end [expr {2.5 * $g}]
        set tran [format "tran %.6g %.9g 0 %.6g" $largest [expr {$end + 10 * $largest}] $largest]

        foreach {name start_clock polarity} [list high_rise $idle 1 high_fall $idle 0 low_fall $active 0 low_rise $active 1] {
            set rising [output_level $description $polarity]
            set after [expr {1 - $start_clock}]
            lassign [output_checks $names $rising] start_check end_check
            lappend lines "* clock slew [lindex $slews $i] ns, $name"
            lappend lines {*}[state_set $description [dict create $clock $start_clock $data $polarity] [expr {1 - $polarity}] $vdd]
            lappend lines "reset" "save $node"
            lappend lines "alter v_[string tolower $data] dc=[expr {$polarity * $vdd}]"
            lappend lines "alter @$source\[pwl\] = \[ [clock_wave $start_clock $ramp $vdd [list [list $opening $after] [list [expr {$opening + $g}] $start_clock]]] \]"

            # Reference run, with the pulse as wide as the spacing; the output moves at the active edge
            set edge [expr {$after == $active ? $opening : $opening + $g}]
            lappend lines $tran
            lappend lines [format "meas tran qa find %s at=%.9g" $node [expr {$opening - $ramp}]]
            lappend lines [format "meas tran qb find %s at=%.9g" $node $end]
            lappend lines "let t = (qa $start_check) and (qb $end_check)"
            lappend lines "if t"
            lappend lines [format "meas tran qr when %s=%g %s=1 td=%.9g" $node $half [expr {$rising ? "rise" : "fall"}] $edge]
            lappend lines [format {let t = qr - %.9g} $edge] {set reference = "$&t"} "destroy all"
            lappend lines "echo \"char: reference $i $name \$reference\""

            # Move the closing edge; a low pulse's output edge moves with it
            set wave [clock_wave $start_clock $ramp $vdd [list [list $opening $after]]]
            set trial [list [format {let pulse_start = %.9g + ($x)} [expr {$opening - $ramp / 2}]] [format {let pulse_end = pulse_start + %.9g} $ramp]]
            lappend trial "alter @$source\[pwl\] = \[ $wave \$&pulse_start [expr {$after * $vdd}] \$&pulse_end [expr {$start_clock * $vdd}] \]"
            lappend trial $tran
            if {$after == $active} {
                lappend trial [format {let limit = %.9g + %g * ($reference)} $opening [expr {1 + $push_out}]]
            } else {
                lappend trial [format {let limit = %.9g + ($x) + %g * ($reference)} $opening [expr {1 + $push_out}]]
            }
            lappend trial "meas tran qa find $node at=\$&limit"
            lappend trial [format "meas tran qb find %s at=%.9g" $node $end]
            lappend trial [format "let ok = (qa %s %g) and (qb %s)" [expr {$rising ? "gt" : "lt"}] $half $end_check]
            set floor [format %.9g [expr {$ramp + $rail_time}]]
            if {$previous eq ""} {
                set low $floor
                set high [format %.9g $g]
                set count [step_count [expr {$g - $floor}]]
            } else {
                set half_width [expr {$seed_floor + $seed_share * abs($ramp - $previous)}]
                set low [format {($seed_%s) - %.9g} $name $half_width]
                set high [format {($seed_%s) + %.9g} $name $half_width]
                set count [step_count [expr {2 * $half_width}]]
            }
            lappend lines {*}[search "$name $i" $low $high $count $trial $floor]
            lappend lines "set seed_$name = \"\$high\""
            lappend lines "else"
            lappend lines "echo \"char: never $i 0 $name \$&qb\""
            lappend lines "end" "destroy all"
        }
        set previous $ramp
    }
    lappend lines "echo \"$deck::last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a pulse deck: the high and low pulse widths in ns over clock slew, the larger of the two output edges
proc seq::pulse_row {cell output count} {
    set result [search_results $cell $output {high_rise high_fall low_fall low_rise} $count]
    set widths [dict create high {} low {}]
    for {set i 0} {$i < $count} {incr i} {
        foreach kind {high low} {
            set values {}
            foreach edge {rise fall} {
                if {![dict exists $result ${kind}_$edge $i]} {
                    error "$cell: no ${kind}_$edge pulse result for clock slew [expr {$i + 1}] of $count"
                }
                lappend values [expr {[dict get $result ${kind}_$edge $i] * 1e9}]
            }
            dict lappend widths $kind [largest $values]
        }
    }
    return $widths
}
