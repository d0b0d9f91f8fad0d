# Tilqa cells beside the kit's

set compare_folder [file dirname [file normalize [info script]]]
foreach file {kit arcs deck char} {
    source [file join $compare_folder .. char $file.tcl]
}

namespace eval compare {
    # Cell pairs; each output's function comes from our cell's arc description
    variable pairs {
        inv_1   sky130_fd_sc_hd__inv_1
        buf_2   sky130_fd_sc_hd__buf_2
        conb_1  sky130_fd_sc_hd__conb_1
        maj3_1  sky130_fd_sc_hd__maj3_1
    }

    # The flip-flop pair, set beside each other in a deck of its own
    variable flop_pair {tgff_1 sky130_fd_sc_hd__dfxtp_1}

    # Setup and hold searches: name, Liberty timing type and table, captured level
    variable searches {
        setup_rise setup_rising rise_constraint 1
        setup_fall setup_rising fall_constraint 0
        hold_rise  hold_rising  rise_constraint 0
        hold_fall  hold_rising  fall_constraint 1
    }

    # Brackets of the D edge in ns, away from the clock edge, failing end first
    variable setup_bracket {-0.5 2.0}
    variable hold_bracket {-1.0 2.0}
    variable search_steps 12
    variable pushout 0.1

    # Inner nodes that carry the master's and the slave's level (1) or its complement (0), which
    # steer each leakage operating point; the kit cell's are the names that signoff extract gives
    variable storage {
        tgff_1 {master {m 1 mb 0} slave {s 1 sb 0}}
        sky130_fd_sc_hd__dfxtp_1 {master {a_634_159 1 a_466_413 0} slave {a_891_413 1 a_1059_315 0}}
    }

    # Energy: clock period in ns, cycles, and the cycles in which D changes at each activity
    variable cycle_ns 4.0
    variable cycles 20
    variable activities {
        10 {5 15}
        50 {1 3 5 7 9 11 13 15 17 19}
    }

    variable supplies {VPWR VGND VPB VNB}
    variable sides {ours kit}
    variable last_line "compare: deck done"
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    variable kit_lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable models sky130A/libs.tech/combined/sky130.lib.spice
}

# Read a Liberty file and check its time and load units
proc compare::read_liberty {path} {
    if {![file readable $path]} {
        error "cannot read the kit Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {time_unit\s*:\s*"([^"]*)"} $text -> time] || $time ne "1ns"} {
        error "$path does not give its times in 1ns"
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?([a-z]+)"?\s*\)} $text -> scale unit]
            || $scale != 1 || $unit ne "pf"} {
        error "$path does not give its loads in 1pf"
    }
    return $text
}

# Give the middle entry of an odd-length index
proc compare::middle {values} {
    set count [llength $values]
    if {$count == 0 || $count % 2 == 0} {
        error "an index of $count points has no middle point"
    }
    return [lindex $values [expr {$count / 2}]]
}

# Read one index line of a Liberty table as numbers
proc compare::index {table name} {
    if {![regexp "$name\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $table -> text]} {
        error "the table has no $name"
    }
    set values {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![string is double -strict $field]} {
            error "$name has '$field', which is no number"
        }
        lappend values $field
    }
    return $values
}

# Find the mid point of a kit cell's first cell_rise table: input slew in ns, load in pF
proc compare::midpoint {text cell} {
    set body [cell_body $text $cell]
    if {![regexp {cell_rise\s*\([^)]*\)\s*\{([^\}]*)\}} $body -> table]} {
        error "the kit cell $cell has no cell_rise table"
    }
    return [dict create slew [middle [index $table index_1]] load [middle [index $table index_2]]]
}

# Name the deck net of one side's port
proc compare::net {side port} {
    switch -- [string toupper $port] {
        VPWR - VPB {return vpwr_$side}
        VGND - VNB {return 0}
        default {return ${side}_[string tolower $port]}
    }
}

# Split a cell's ports into inputs and outputs, and check the kit cell against ours
proc compare::signals {ours kit ours_ports kit_ports outputs} {
    variable supplies
    foreach {cell ports} [list $ours $ours_ports $kit $kit_ports] {
        foreach supply $supplies {
            if {$supply ni [string toupper $ports]} {
                error "$cell has no port $supply (ports: $ports)"
            }
        }
        foreach output $outputs {
            if {$output ni $ports} {
                error "$cell has no output $output (ports: $ports)"
            }
        }
    }
    set inputs {}
    foreach port $ours_ports {
        if {[string toupper $port] ni $supplies && $port ni $outputs} {
            lappend inputs $port
        }
    }
    set ours_signals [lsort [concat $inputs $outputs]]
    set kit_signals [lsort [lmap port $kit_ports {expr {[string toupper $port] in $supplies ? [continue] : $port}}]]
    if {$ours_signals ne $kit_signals} {
        error "$ours has the signals $ours_signals but $kit has $kit_signals"
    }
    return $inputs
}

# Add a pair's inputs, events, steps and leakage states
proc compare::plan {pair} {
    set ours [dict get $pair ours cell]
    set outputs [dict get $pair outputs]
    set inputs [signals $ours [dict get $pair kit cell] [dict get $pair ours ports] [dict get $pair kit ports] [dict keys $outputs]]
    set description [dict create cell $ours inputs $inputs outputs [dict keys $outputs] functions $outputs state {} drive 1]
    set events {}
    foreach input $inputs {
        lappend events {*}[arcs::events $description $input]
    }
    set steps {}
    if {[llength $events] > 0} {
        set steps [arcs::sequence $description $events]
    }
    return [dict merge $pair [dict create inputs $inputs description $description events $events steps $steps \
        states [deck::leakage_states $description]]]
}

# Read one side's result lines, each index exactly once
proc compare::rows {output tag count indices} {
    set found [dict create]
    foreach fields [deck::results $output $tag $count compare] {
        set index [lindex $fields 0]
        if {$index ni $indices} {
            error "ngspice gave index $index of '$tag', which the deck never asked for"
        }
        if {[dict exists $found $index]} {
            error "ngspice gave index $index of '$tag' twice"
        }
        dict set found $index $fields
    }
    set result {}
    foreach index $indices {
        if {![dict exists $found $index]} {
            error "ngspice gave no line for index $index of '$tag'"
        }
        lappend result [dict get $found $index]
    }
    return $result
}

# Read the ngspice version that a deck printed
proc compare::version {output} {
    if {![regexp -line {^\*\*\s+(ngspice-\S+)} $output -> version]} {
        error "ngspice printed no version"
    }
    return $version
}

# Pick the slowest event of each output edge, and the largest input capacitance
proc compare::summary {events figures} {
    if {[llength $events] != [llength $figures]} {
        error "[llength $figures] figures for [llength $events] events"
    }
    set result [dict create]
    foreach edge {rise fall} {
        set candidates {}
        foreach event $events figure $figures {
            if {[dict get $event out_edge] eq $edge} {
                lappend candidates [dict merge $figure [dict create pin [dict get $event pin] edge [dict get $event edge] side [dict get $event side]]]
            }
        }
        if {[llength $candidates] > 0} {
            dict set result $edge [char::slowest $candidates]
        }
    }
    set largest ""
    foreach figure $figures {
        set value [dict get $figure capacitance]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    if {$largest ne ""} {
        dict set result capacitance $largest
    }
    return $result
}

# Give the mean of the leakage powers in nW
proc compare::mean_leakage {powers} {
    if {[llength $powers] == 0} {
        error "no leakage state to average"
    }
    set total 0.0
    foreach entry $powers {
        set total [expr {$total + [dict get $entry power]}]
    }
    return [expr {$total / [llength $powers]}]
}

# Write a pair's title, models, netlists, temperature and parameters
proc compare::head {pair corner models params} {
    variable sides
    set lines [list "* [dict get $pair ours cell] beside [dict get $pair kit cell] at [dict get $corner name]" {*}$models]
    foreach side $sides {
        lappend lines ".include [file normalize [dict get $pair $side netlist]]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param [join $params]"
    return $lines
}

# Write the deck that runs both cells of a pair side by side
proc compare::deck {pair corner models} {
    variable sides
    variable last_line

    set vdd [dict get $corner vdd]
    set inputs [dict get $pair inputs]
    set outputs [dict keys [dict get $pair outputs]]
    set events [dict get $pair events]
    set steps [dict get $pair steps]
    set params [list vdd=$vdd]
    if {[llength $events] > 0} {
        lassign [deck::timing [dict get $pair slew] [dict get $pair load] 1] ramp step largest
        lappend params [format st=%.6g $step] [format rm=%.6g $ramp] [format cl=%.6g [expr {[dict get $pair load] * 1e-12}]]
    }
    foreach input $inputs {
        lappend params lv_[string tolower $input]=0
    }
    set lines [head $pair $corner $models $params]

    # Give each cell its own supply and input sources, so that each side's charge is its own
    foreach side $sides {
        set nodes [lmap port [dict get $pair $side ports] {net $side $port}]
        lappend lines "vsupply_$side vpwr_$side 0 {vdd}" "x$side $nodes [dict get $pair $side cell]"
        foreach input $inputs {
            set name [string tolower $input]
            set wave [expr {[llength $steps] > 0 ? " [deck::pwl $steps $input]" : ""}]
            lappend lines "v_${side}_$name [net $side $input] 0 dc {lv_$name}$wave"
        }
        if {[llength $events] > 0} {
            foreach output $outputs {
                lappend lines "c_${side}_[string tolower $output] [net $side $output] 0 {cl}"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "version -s"

    # Run every event in one transient
    if {[llength $events] > 0} {
        set stop [expr {[llength $steps] * $step + 10 * $largest}]
        lappend lines [format "tran %.6g %.6g 0 %.6g" $largest $stop $largest]
        for {set k 0} {$k < [llength $steps]} {incr k} {
            set number [dict get [lindex $steps $k] event]
            if {$number eq ""} {
                continue
            }
            set event [lindex $events $number]
            set direction [dict get $event out_edge]
            set start [format %.6g [expr {$k * $step}]]
            set end [format %.6g [expr {($k + 1) * $step}]]
            set quiet [format %.6g [expr {($k + 0.9) * $step}]]
            foreach side $sides {
                set s [string index $side 0]
                set node "v([net $side [dict get $event output]])"
                set source "v_${side}_[string tolower [dict get $event pin]]"
                foreach {name percent} [list d $deck::output_threshold a $deck::slew_lower b $deck::slew_upper] {
                    lappend lines [format "meas tran %s%s%d when %s=%.6g %s=1 td=%s" $s $name $number $node [expr {$vdd * $percent / 100.0}] $direction $start]
                }
                lappend lines "meas tran ${s}q$number integ i(vsupply_$side) from=$start to=$end"
                lappend lines "meas tran ${s}c$number integ i($source) from=$start to=$end"
                lappend lines "meas tran ${s}l$number avg i(vsupply_$side) from=$quiet to=$end"
                lappend lines "meas tran ${s}f$number find $node at=$end"
                set values [lmap name {d a b q c l f} {string cat "\$&" $s $name $number}]
                lappend lines "echo \"compare: $side event $number [join $values]\""
            }
        }
    }

    # Take an operating point in every input state
    set index 0
    foreach state [dict get $pair states] {
        lassign $state vector
        dict for {pin level} $vector {
            lappend lines "alterparam lv_[string tolower $pin]=[expr {$level * $vdd}]"
        }
        lappend lines "reset" "op"
        foreach side $sides {
            set probes [lmap output $outputs {string cat "\$&v(" [net $side $output] ")"}]
            lappend lines "let leak_$side = i(vsupply_$side)" "echo \"compare: $side leak $index \$&leak_$side [join $probes]\""
        }
        incr index
    }
    lappend lines "echo \"$last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Work out both sides' figures from a deck's output
proc compare::results {pair corner output} {
    variable sides
    set events [dict get $pair events]
    set steps [dict get $pair steps]
    set states [dict get $pair states]
    set outputs [dict keys [dict get $pair outputs]]
    set result [dict create]
    foreach side $sides {
        set description [dict get $pair description]
        dict set description cell [dict get $pair $side cell]

        set figures {}
        set numbers {}
        for {set n 0} {$n < [llength $events]} {incr n} {
            lappend numbers $n
        }
        foreach fields [rows $output "$side event" 8 $numbers] {
            # Put the single point at table index 0 0, where the characteriser's rows start
            set row [list 0 0 {*}$fields]
            lappend figures [char::figures $description $events $steps $row $corner [dict get $pair slew] [dict get $pair load]]
        }
        set indices {}
        for {set n 0} {$n < [llength $states]} {incr n} {
            lappend indices $n
        }
        set leakage [char::leakage $description $corner $states [rows $output "$side leak" [expr {2 + [llength $outputs]}] $indices]]
        dict set result $side [dict merge [summary $events $figures] [dict create leakage [mean_leakage $leakage]]]
    }
    return $result
}

# Format a figure with three significant digits or so
proc compare::figure {value} {
    if {$value eq ""} {
        return "n/a"
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.0f $value]
    } elseif {$size >= 10} {
        return [format %.1f $value]
    }
    return [format %.2f $value]
}

# Give the ratio of our figure to the kit's, in bold beyond a factor of 2
proc compare::ratio {ours kit} {
    if {$ours eq "" || $kit eq "" || $kit <= 0 || $ours <= 0} {
        return "n/a"
    }
    set ratio [expr {$ours / $kit}]
    set text [format %.2f $ratio]
    if {$ratio > 2.0 || $ratio < 0.5} {
        return "**$text**"
    }
    return $text
}

# Describe the arc behind a figure: the input edge and the side inputs
proc compare::arc {entry} {
    set text "[dict get $entry pin] [expr {[dict get $entry edge] eq "rise" ? "rises" : "falls"}]"
    set side [dict get $entry side]
    if {[dict size $side] > 0} {
        append text " ([join [lmap {pin level} $side {string cat $pin = $level}] {, }])"
    }
    return $text
}

# Write the rows of one pair's table
proc compare::table {pair figures} {
    set ours [dict get $figures ours]
    set kit [dict get $figures kit]
    set lines [list "| figure | [dict get $pair ours cell] | [dict get $pair kit cell] | ratio |" "|---|---|---|---|"]
    set rows {}
    if {[llength [dict get $pair inputs]] > 0} {
        foreach {edge label} {rise rising fall falling} {
            foreach {key scale name unit} {delay 1e3 delay ps slew 1e3 slew ps} {
                lappend rows "$name, $label output ($unit)" [expr {[dict get $ours $edge $key] * $scale}] [expr {[dict get $kit $edge $key] * $scale}]
            }
        }
        lappend rows "input capacitance (fF)" [expr {[dict get $ours capacitance] * 1e3}] [expr {[dict get $kit capacitance] * 1e3}]
        foreach {edge label} {rise rising fall falling} {
            lappend rows "internal energy, $label output (fJ)" [expr {[dict get $ours $edge energy] * 1e3}] [expr {[dict get $kit $edge energy] * 1e3}]
        }
    }
    lappend rows "area (um²)" [dict get $pair ours lef area] [dict get $pair kit lef area]
    lappend rows "mean leakage (pW)" [expr {[dict get $ours leakage] * 1e3}] [expr {[dict get $kit leakage] * 1e3}]
    foreach {name mine theirs} $rows {
        lappend lines "| $name | [figure $mine] | [figure $theirs] | [ratio $mine $theirs] |"
    }
    if {[llength [dict get $pair inputs]] > 0} {
        foreach {edge label} {rise rising fall falling} {
            lappend lines "| arc of the $label output | [arc [dict get $ours $edge]] | [arc [dict get $kit $edge]] | |"
        }
    }
    lappend lines "| devices | [join [dict get $pair ours models] {, }] | [join [dict get $pair kit models] {, }] | |"
    return $lines
}

# List the device models of a netlist
proc compare::models {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\s(sky130_fd_pr__\S+)} $line -> model] && $model ni $found} {
            lappend found $model
        }
    }
    return [lsort $found]
}

# Write the comparison page
proc compare::document {pairs flop notes kitchar corner command run} {
    set lines [list "<!-- Generated by benches/compare.tcl from the extracted netlists of each cell pair, do not edit -->"]
    lappend lines "# Tilqa cells beside the kit's" ""
    lappend lines "Each release-1 logic cell of Tilqa is set beside the sky130_fd_sc_hd cell of the same function. Both cells of a pair are simulated in one ngspice deck, on the netlists that `signoff extract` writes for them, with the kit's own [dict get $corner process] models at [dict get $corner vdd] V and [dict get $corner temp] °C. Every simulated figure of the two cells therefore comes from the same run at the same conditions." ""
    lappend lines "celem2k_1 has no counterpart in sky130_fd_sc_hd, so it is not compared. The flip-flop [dict get $flop ours cell] is set beside [dict get $flop kit cell] in a section of its own." ""

    lappend lines "## Conditions" ""
    lappend lines "Each pair is driven at the middle point of the kit cell's own `cell_rise` table in sky130_fd_sc_hd__tt_025C_1v80, so both cells see the input slew and the load that the kit quotes for its cell." ""
    lappend lines "| our cell | kit cell | input slew (ns) | load (pF) |" "|---|---|---|---|"
    foreach pair $pairs {
        if {[llength [dict get $pair inputs]] == 0} {
            lappend lines "| [dict get $pair ours cell] | [dict get $pair kit cell] | no input | none |"
        } else {
            lappend lines [format "| %s | %s | %g | %g |" [dict get $pair ours cell] [dict get $pair kit cell] [dict get $pair slew] [dict get $pair load]]
        }
    }
    lappend lines ""

    lappend lines "## Results" ""
    lappend lines "The ratio is our figure over the kit's, and a ratio beyond a factor of 2 either way is set in bold. Where a cell has more than one input, each delay, slew and energy is that of its slowest arc over every input and every side state that lets the input move the output, and the table names that arc. The input capacitance is the largest over every input and edge." ""
    foreach pair $pairs {
        lappend lines "### [dict get $pair ours cell] beside [dict get $pair kit cell]" ""
        lappend lines {*}[table $pair [dict get $pair figures]] ""
    }

    lappend lines {*}[flop_section $flop $notes]

    lappend lines "## Reading the figures" ""
    set heights [lsort -unique -real [lmap pair $pairs {format %g [dict get $pair ours lef height]}]]
    set kit_heights [lsort -unique -real [lmap pair $pairs {format %g [dict get $pair kit lef height]}]]
    lappend lines "The area is read from each cell's LEF. Our cells are [join $heights {, }] um high on the tilqa12t site and the kit's are [join $kit_heights {, }] um high, so a cell of the same width is larger here. The devices row lists the transistor models in each extracted netlist. Our release-1 cells are drawn with the standard-threshold nfet_01v8 and pfet_01v8 only, while the kit's pfets are high-threshold devices (those ending in _hvt), which leak far less and drive less current at the same size. A high-threshold pfet needs the hvtp layer over its gate, which the template does not draw yet." ""
    lappend lines "The kit cell's figures are this bench's own. They can differ from the kit's Liberty, which was characterised by other means, but both cells of a pair are always measured alike." ""
    lappend lines "An internal energy can be negative on a falling output. The rising input then charges the cell's gate and wiring capacitance to VPWR, and that charge flows back into the supply. No ratio is given for a figure that is zero or negative." ""

    lappend lines "## Method" ""
    lappend lines "The bench follows the project's characteriser. The input is a straight ramp whose 20 to 80 % time is the input slew, so the full ramp lasts the slew over 0.6. Delay runs from 50 % of the input to 50 % of the output, and the output slew is its 20 to 80 % time. The input capacitance is the charge drawn from the input source over the step, divided by VDD. The internal energy is the supply energy over the step, less the leakage over the same time and, on a rising output, less the C·VDD² of the load. Leakage is taken from an operating point in every input state, and the table gives the mean over the states." ""
    lappend lines "Each cell has its own supply and input sources in the deck, and VPB and VNB are tied to VPWR and VGND." ""

    lappend lines "## Regenerating" ""
    lappend lines "You regenerate this page from the project's root with `make compare`, which builds and extracts the cells and then runs:" ""
    lappend lines "    $command" ""
    lappend lines "The script runs `signoff extract` on the kit cells of its pair table and on [dict get $flop kit cell], takes our cells' netlists from the build, and runs one ngspice process for each pair and one for the flip-flops. This page was written by that command on [dict get $run date] with [dict get $run version], from commit [dict get $run commit]."

    # Add the kit flip-flop's own characterisation as it was written
    if {$kitchar ne ""} {
        lappend lines "" [string trimright $kitchar]
    } else {
        lappend lines "" "## [dict get $flop kit cell] by the project's characteriser" ""
        lappend lines "This section was not written for this run, because the characterisation of [dict get $flop kit cell] by the project's characteriser against the kit's Liberty was not there when the page was written."
    }
    return [join $lines \n]\n
}

# Write the flip-flop section: conditions, results and method
proc compare::flop_section {flop notes} {
    variable searches
    variable setup_bracket
    variable hold_bracket
    variable search_steps
    variable pushout
    variable cycle_ns
    variable cycles
    variable activities
    set ours [dict get $flop ours cell]
    set kit [dict get $flop kit cell]
    set clock [dict get $flop clock]
    set lines [list "## $ours beside $kit" ""]
    lappend lines "$ours is a positive-edge D flip-flop built from a transmission-gate master latch and slave latch, each with its feedback closed through a clocked transmission gate. It is set beside $kit in one ngspice deck that holds both cells, on the same models, supply and temperature as the pairs above." ""
    if {[llength $notes] > 0} {
        lappend lines "Note that in this run [join $notes {, and }]. The page must be written again once the cell is drawn and extracted." ""
    }

    lappend lines "### Conditions" ""
    lappend lines "Every point is the middle point of a table of $kit in sky130_fd_sc_hd__tt_025C_1v80. Q carries the load of the clock-to-Q point in every run." ""
    lappend lines "| figures | clock slew (ns) | D slew (ns) | Q load (pF) | kit table |" "|---|---|---|---|---|"
    lappend lines [format "| clock-to-Q, pin capacitance, energy | %g | %g | %g | `cell_rise` |" [dict get $clock slew] [dict get $clock slew] [dict get $clock load]]
    foreach {name type table level} $searches {
        set point [dict get $flop $name]
        set label [string map {setup_rise "setup, rising D" setup_fall "setup, falling D" hold_rise "hold, rising D" hold_fall "hold, falling D"} $name]
        lappend lines [format "| %s | %g | %g | %g | `%s` of `%s` |" $label [dict get $point clock] [dict get $point data] [dict get $clock load] $table $type]
    }
    lappend lines ""

    lappend lines "### Results" ""
    lappend lines {*}[flop_table $flop [dict get $flop figures]] ""

    lappend lines "### Method" ""
    lappend lines "Clock-to-Q runs from 50 % of the rising clock to 50 % of Q, with D settled 1.2 ns before the edge. A ramp's 20 to 80 % time is the slew, as for the pairs above." ""
    set pushed [format %g [expr {1 + $pushout}]]
    lappend lines "Setup and hold are each found in the deck by bisection on the time of the D edge, with both cells searched in the same runs. Setup is the time from the D edge to the clock edge and hold the time from the clock edge to the D edge, both between 50 % points, so a negative hold lets D change before the clock. A reference run with D at the passing end of the bracket gives the clock-to-Q, and a run passes when Q is past half the supply $pushed times that clock-to-Q after the clock edge and within 10 % of its new rail near the end of the run, so the push-out allowed is [format %g [expr {$pushout * 100}]] %." ""
    lappend lines [format "The setup bracket runs from %g ns to %g ns and the hold bracket from %g ns to %g ns, each failing end first. Both ends are run before the search, and the page is not written unless the failing end fails and the passing end passes. After %d halvings the figure is the passing end, so it lies at most %.2f ps (setup) or %.2f ps (hold) above the boundary." \
        {*}$setup_bracket {*}$hold_bracket $search_steps [resolution setup_rise] [resolution hold_rise]] ""
    lappend lines "The D capacitance is the charge drawn from the D source over its edge while CLK is low, when the master latch is open, and the CLK capacitance is the charge drawn from the CLK source over its edge, each divided by VDD. The table gives the larger of the rising and the falling edge." ""
    set counts [lmap {activity changes} $activities {llength $changes}]
    lappend lines [format "The energy per cycle is the supply charge times VDD over %d clock cycles of %g ns, divided by %d. It follows one cycle that stores the first bit. D changes 0.5 ns after the clock falls in %s of the cycles, Q follows at the next rising edge, and D ends where it began. The figure includes the charging of the Q load and the leakage, and leaves out the energy that the clock and D sources put into the pins." \
        $cycles $cycle_ns $cycles [join $counts " or "]] ""
    lappend lines "Leakage is taken from an operating point in each of the eight states of D, CLK and the stored level, and the table gives the mean. A nodeset on the inner nodes of both latches steers each operating point into its state, and Q is checked against the stored level. The area is read from each cell's LEF." ""
    return $lines
}

# Cut a kit cell's text from the Liberty, up to the next cell, so that a cell without a table never borrows one
proc compare::cell_body {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "the kit Liberty has no cell $cell"
    }
    set body [string range $text [expr {$start + 1}] end]
    if {[regexp -indices {\mcell\s*\(} $body span]} {
        set body [string range $body 0 [lindex $span 0]]
    }
    return $body
}

# Find the middle point of a setup or hold table: clock slew and data slew in ns
proc compare::constraint_point {text cell type table} {
    set body [cell_body $text $cell]
    set groups [regexp -all -inline -indices {timing\s*\(\s*\)\s*\{} $body]
    set found ""
    for {set n 0} {$n < [llength $groups]} {incr n} {
        set from [lindex $groups $n 0]
        set to [expr {$n + 1 < [llength $groups] ? [lindex $groups [expr {$n + 1}] 0] : [string length $body]}]
        set group [string range $body $from $to]
        if {[regexp "timing_type\\s*:\\s*\"$type\"" $group]} {
            if {$found ne ""} {
                error "the kit cell $cell has more than one $type group"
            }
            set found $group
        }
    }
    if {$found eq ""} {
        error "the kit cell $cell has no $type group"
    }
    set pattern [string cat $table {\s*\(\s*"([^"]*)"\s*\)\s*\{([^\}]*)\}}]
    if {![regexp $pattern $found -> template values]} {
        error "the $type group of $cell has no $table table"
    }

    # Read which index holds the clock and which the data slew from the table's template
    set pattern [string cat {lu_table_template\s*\(\s*"} $template {"\s*\)\s*\{([^\}]*)\}}]
    if {![regexp $pattern $text -> head]} {
        error "the kit Liberty has no template $template"
    }
    set point [dict create]
    foreach number {1 2} {
        if {![regexp [string cat variable_ $number {\s*:\s*"?([a-z_]+)"?}] $head -> variable]} {
            error "the template $template has no variable_$number"
        }
        switch -- $variable {
            related_pin_transition {dict set point clock [middle [index $values index_$number]]}
            constrained_pin_transition {dict set point data [middle [index $values index_$number]]}
            default {error "the template $template has $variable, which is no slew"}
        }
    }
    if {[dict size $point] != 2} {
        error "the template $template does not give both the clock and the data slew"
    }
    return $point
}

# Give the full ramp of a slew measured from 20 to 80 %, both in seconds
proc compare::ramp {slew_ns} {
    return [expr {$slew_ns * 1e-9 * 100.0 / ($deck::slew_upper - $deck::slew_lower)}]
}

# Write a PWL vector for alter from a first level and edges given by their 50 % times in seconds
proc compare::vector {first edges ramp vdd} {
    set level $first
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge middle next
        if {$next == $level} {
            continue
        }
        lappend points [format %.6g [expr {$middle - $ramp / 2}]] [expr {$level * $vdd}]
        lappend points [format %.6g [expr {$middle + $ramp / 2}]] [expr {$next * $vdd}]
        set level $next
    }
    return "\[ [join $points] \]"
}

# Name a side's source of one pin
proc compare::source {side pin} {
    return v_${side}_[string tolower $pin]
}

# Set both sides' clock and data waveforms
proc compare::drive {pin vector} {
    variable sides
    lmap side $sides {string cat "alter @" [source $side $pin] {[pwl] = } $vector}
}

# Write the control lines of one setup or hold search, both cells side by side
proc compare::search_lines {index name level point vdd} {
    variable sides
    variable setup_bracket
    variable hold_bracket
    variable search_steps
    variable pushout

    # Clock edges at 1, 2.5 and 5 ns; the first one stores the other level
    set clock_ramp [ramp [dict get $point clock]]
    set data_ramp [ramp [dict get $point data]]
    set edge 5e-9
    set stop 8e-9
    set half [expr {$vdd / 2.0}]
    set kind [lindex [split $name _] 0]
    lassign [expr {$kind eq "setup" ? $setup_bracket : $hold_bracket}] fail pass
    set lines [list "* $name: clock slew [dict get $point clock] ns, D slew [dict get $point data] ns"]
    lappend lines {*}[drive CLK [vector 0 {{1e-9 1} {2.5e-9 0} {5e-9 1}} $clock_ramp $vdd]]

    # Build each side's D from its offset x, which grows away from the clock edge
    set rebuild {}
    foreach side $sides {
        if {$kind eq "setup"} {
            lappend rebuild [format "let tmp = %.6g - \$x_%s - %.6g" $edge $side [expr {$data_ramp / 2}]] "set a_$side = \"\$&tmp\""
            lappend rebuild [format "let tmp = \$a_%s + %.6g" $side $data_ramp] "set b_$side = \"\$&tmp\""
            set points [list 0 [expr {!$level * $vdd}] "\$a_$side" [expr {!$level * $vdd}] "\$b_$side" [expr {$level * $vdd}]]
        } else {
            # Store the level at the edge, then leave it x after the edge
            set early [expr {2.5e-9 - $data_ramp / 2}]
            lappend rebuild [format "let tmp = %.6g + \$x_%s - %.6g" $edge $side [expr {$data_ramp / 2}]] "set a_$side = \"\$&tmp\""
            lappend rebuild [format "let tmp = \$a_%s + %.6g" $side $data_ramp] "set b_$side = \"\$&tmp\""
            set points [list 0 [expr {!$level * $vdd}] [format %.6g $early] [expr {!$level * $vdd}] \
                [format %.6g [expr {$early + $data_ramp}]] [expr {$level * $vdd}] \
                "\$a_$side" [expr {$level * $vdd}] "\$b_$side" [expr {!$level * $vdd}]]
        }
        lappend rebuild "alter @[source $side D]\[pwl\] = \[ [join $points] \]"
    }

    # Judge a run: Q past half way at the pushed-out time and at its rail near the end
    set judge {}
    set direction [expr {$level ? "gt" : "lt"}]
    set rail [expr {$level ? 0.9 * $vdd : 0.1 * $vdd}]
    foreach side $sides {
        set q "v([net $side Q])"
        lappend judge [format "let tmp = %.6g + %.6g * \$cq_%s" $edge [expr {1 + $pushout}] $side] "set check_$side = \"\$&tmp\""
        lappend judge "meas tran pushed_$side find $q at=\$check_$side" [format "meas tran final_%s find %s at=%.6g" $side $q [expr {$stop - 0.1e-9}]]
        lappend judge [format "let pass_%s = (pushed_%s %s %.6g) and (final_%s %s %.6g)" $side $side $direction $half $side $direction $rail]
        lappend judge "set pass_$side = \"\$&pass_$side\""
    }

    # Reference run at the passing end, where the clock-to-Q is timed
    foreach side $sides {
        lappend lines [format "set x_%s = %.6g" $side [expr {$pass * 1e-9}]]
    }
    lappend lines {*}$rebuild [format "tran 1p %.6g 0 5p" $stop]
    foreach side $sides {
        lappend lines [format "meas tran reference_%s when v(%s)=%.6g %s=1 td=%.6g" $side [net $side Q] $half [expr {$level ? "rise" : "fall"}] $edge]
        lappend lines [format "let tmp = reference_%s - %.6g" $side $edge] "set cq_$side = \"\$&tmp\""
    }
    lappend lines {*}$judge
    foreach side $sides {
        lappend lines "set pass_end_$side = \$pass_$side"
    }

    # Failing end
    foreach side $sides {
        lappend lines [format "set x_%s = %.6g" $side [expr {$fail * 1e-9}]]
    }
    lappend lines {*}$rebuild [format "tran 1p %.6g 0 5p" $stop] {*}$judge
    foreach side $sides {
        lappend lines "set fail_end_$side = \$pass_$side"
        lappend lines [format "set low_%s = %.6g" $side [expr {$fail * 1e-9}]] [format "set high_%s = %.6g" $side [expr {$pass * 1e-9}]]
    }

    # Bisect a fixed number of times; high always passes and low always fails
    lappend lines "repeat $search_steps"
    foreach side $sides {
        lappend lines "let tmp = (\$low_$side + \$high_$side) / 2" "set x_$side = \"\$&tmp\""
    }
    lappend lines {*}$rebuild [format "tran 1p %.6g 0 5p" $stop] {*}$judge
    foreach side $sides {
        lappend lines "if pass_$side" "set high_$side = \$x_$side" "else" "set low_$side = \$x_$side" "end"
    }
    lappend lines "end"
    foreach side $sides {
        lappend lines "echo \"compare: $side flopsearch $index \$cq_$side \$fail_end_$side \$pass_end_$side \$low_$side \$high_$side\""
    }
    return $lines
}

# Write the deck that sets both flip-flops side by side
proc compare::flop_deck {pair corner models} {
    variable sides
    variable searches
    variable cycle_ns
    variable cycles
    variable activities
    variable last_line

    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [head $pair $corner $models {ns_master=0 ns_slave=0}]

    # Give each cell its own supply and sources, so that each side's charge is its own
    foreach side $sides {
        set nodes [lmap port [dict get $pair $side ports] {net $side $port}]
        lappend lines "vsupply_$side vpwr_$side 0 $vdd" "x$side $nodes [dict get $pair $side cell]"
        set nodesets {}
        dict for {latch nodes} [dict get $pair $side storage] {
            foreach {node polarity} $nodes {
                lappend nodesets [format "v(x%s.%s)={%s}" $side $node [expr {$polarity ? "ns_$latch" : "$vdd-ns_$latch"}]]
            }
        }
        lappend lines ".nodeset [join $nodesets]"
        foreach pin {D CLK} {
            lappend lines "[source $side $pin] [net $side $pin] 0 pwl(0 0 1 0)"
        }
        lappend lines [format "c_%s_q %s 0 %.6g" $side [net $side Q] [expr {[dict get $pair clock load] * 1e-12}]]
    }
    lappend lines ".control" "set num_threads=1" "version -s"

    # Clock-to-Q, D and CLK charge: D rises and falls while CLK is low, 1.2 ns before a rising edge
    set ramp [ramp [dict get $pair clock slew]]
    lappend lines "* clock-to-Q and pin charges: clock slew [dict get $pair clock slew] ns"
    lappend lines {*}[drive CLK [vector 0 {{1e-9 1} {3e-9 0} {5e-9 1} {7e-9 0} {9e-9 1} {11e-9 0}} $ramp $vdd]]
    lappend lines {*}[drive D [vector 0 {{3.8e-9 1} {7.8e-9 0}} $ramp $vdd]]
    lappend lines "tran 1p 12e-9 0 5p"
    foreach side $sides {
        set q "v([net $side Q])"
        lappend lines [format "meas tran rise_%s when %s=%.6g rise=1 td=5e-9" $side $q $half]
        lappend lines [format "meas tran fall_%s when %s=%.6g fall=1 td=9e-9" $side $q $half]
        foreach {name pin from to} {d_rise D 3.5e-9 4.8e-9 d_fall D 7.5e-9 8.8e-9 clk_rise CLK 4.8e-9 6.5e-9 clk_fall CLK 6.8e-9 7.7e-9} {
            lappend lines "meas tran ${name}_$side integ i([source $side $pin]) from=$from to=$to"
        }
        lappend lines "echo \"compare: $side flopclock 0 \$&rise_$side \$&fall_$side \$&d_rise_$side \$&d_fall_$side \$&clk_rise_$side \$&clk_fall_$side\""
    }

    # Setup and hold searches
    set index 0
    foreach {name type table level} $searches {
        lappend lines {*}[search_lines $index $name $level [dict get $pair $name] $vdd]
        incr index
    }

    # Energy per cycle: CLK rises 1 ns into each cycle, D changes 0.5 ns after CLK falls
    set period [expr {$cycle_ns * 1e-9}]
    set clock {}
    for {set k 0} {$k <= $cycles + 1} {incr k} {
        lappend clock [list [expr {$k * $period + 1e-9}] 1] [list [expr {$k * $period + 1e-9 + $period / 2}] 0]
    }
    lappend lines "* energy per cycle over cycles 1 to $cycles" {*}[drive CLK [vector 0 $clock $ramp $vdd]]
    set index 0
    foreach {activity changes} $activities {
        set level 0
        set data {}
        foreach k $changes {
            set level [expr {!$level}]
            lappend data [list [expr {$k * $period + 1.5e-9 + $period / 2}] $level]
        }
        lappend lines {*}[drive D [vector 0 $data $ramp $vdd]]
        lappend lines [format "tran 1p %.6g 0 10p" [expr {($cycles + 1) * $period + 1e-9}]]
        foreach side $sides {
            lappend lines [format "meas tran energy_%s integ i(vsupply_%s) from=%.6g to=%.6g" $side $side $period [expr {($cycles + 1) * $period}]]
            lappend lines "echo \"compare: $side flopenergy $index \$&energy_$side\""
        }
        incr index
    }

    # Leakage at an operating point in every state of D, CLK and the stored level, with both
    # latches steered. A transient cannot give it, because the inner nodes of stacked off
    # transistors take microseconds to settle, and a nodeset on Q alone does not hold the latches.
    lappend lines "* leakage in every state of D, CLK and the stored level"
    set index 0
    foreach stored {0 1} {
        foreach clk {0 1} {
            foreach d {0 1} {
                set master [expr {$clk ? $stored : $d}]
                lappend lines "alterparam ns_master=[expr {$master * $vdd}]" "alterparam ns_slave=[expr {$stored * $vdd}]" "reset"
                foreach pin {CLK D} level [list $clk $d] {
                    set volts [expr {$level * $vdd}]
                    lappend lines {*}[drive $pin "\[ 0 $volts 1 $volts \]"]
                }
                lappend lines "op"
                foreach side $sides {
                    lappend lines "let leak_$side = i(vsupply_$side)"
                    lappend lines "echo \"compare: $side flopleak $index \$&leak_$side \$&v([net $side Q])\""
                }
                incr index
            }
        }
    }
    lappend lines "echo \"$last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a search's result and refuse a bracket without a boundary
proc compare::bisection {cell name fields} {
    lassign $fields index clock_to_q fail_end pass_end low high
    if {$fail_end != 0 || $pass_end != 1} {
        error "the $name search of $cell holds no boundary in its bracket: the failing end [expr {$fail_end ? "passes" : "fails"}] and the passing end [expr {$pass_end ? "passes" : "fails"}]"
    }
    if {$clock_to_q <= 0} {
        error "the $name search of $cell has a reference clock-to-Q of $clock_to_q s"
    }
    if {$low >= $high} {
        error "the $name search of $cell ended with a bracket of $low to $high s"
    }
    return [expr {$high * 1e9}]
}

# Give the resolution of a search in ps
proc compare::resolution {name} {
    variable search_steps
    variable setup_bracket
    variable hold_bracket
    lassign [expr {[string match setup* $name] ? $setup_bracket : $hold_bracket}] fail pass
    return [expr {($pass - $fail) * 1e3 / (2 ** $search_steps)}]
}

# Work out both flip-flops' figures from the deck's output
proc compare::flop_results {pair corner output} {
    variable sides
    variable searches
    variable activities
    variable cycles
    set vdd [dict get $corner vdd]
    set result [dict create]
    foreach side $sides {
        set cell [dict get $pair $side cell]
        lassign [lindex [rows $output "$side flopclock" 7 0] 0] index rise fall d_rise d_fall clk_rise clk_fall
        set figures [dict create clock_to_q_rise [expr {($rise - 5e-9) * 1e9}] clock_to_q_fall [expr {($fall - 9e-9) * 1e9}] \
            d_capacitance [expr {max(abs($d_rise), abs($d_fall)) / $vdd * 1e12}] \
            clk_capacitance [expr {max(abs($clk_rise), abs($clk_fall)) / $vdd * 1e12}]]
        foreach figure {clock_to_q_rise clock_to_q_fall} {
            if {[dict get $figures $figure] <= 0} {
                error "$cell has a $figure of [dict get $figures $figure] ns"
            }
        }

        # Setup and hold
        set numbers {}
        for {set n 0} {$n < [llength $searches] / 4} {incr n} {
            lappend numbers $n
        }
        foreach fields [rows $output "$side flopsearch" 6 $numbers] {name type table level} $searches {
            dict set figures $name [bisection $cell $name $fields]
        }

        # Energy per cycle in fJ
        set numbers {}
        for {set n 0} {$n < [llength $activities] / 2} {incr n} {
            lappend numbers $n
        }
        foreach fields [rows $output "$side flopenergy" 2 $numbers] {activity changes} $activities {
            dict set figures energy_$activity [expr {-[lindex $fields 1] * $vdd / $cycles * 1e15}]
        }

        # Leakage over the eight states, each with Q at its stored level
        set total 0.0
        set numbers {0 1 2 3 4 5 6 7}
        foreach fields [rows $output "$side flopleak" 3 $numbers] {
            lassign $fields index current level
            set stored [expr {$index / 4}]
            if {abs($level - $stored * $vdd) > $deck::logic_band * $vdd} {
                error [format "%s: leakage state %d should hold Q at %d, but Q is %.3f V" $cell $index $stored $level]
            }
            set total [expr {$total - $current * $vdd * 1e9}]
        }
        dict set figures leakage [expr {$total / [llength $numbers]}]
        dict set result $side $figures
    }
    return $result
}

# Read a Liberty file and give the kit flip-flop's points
proc compare::flop_points {text cell} {
    variable searches
    set point [midpoint $text $cell]
    set result [dict create clock [dict create slew [dict get $point slew] load [dict get $point load]]]
    foreach {name type table level} $searches {
        dict set result $name [constraint_point $text $cell $type $table]
    }
    return $result
}

# Tell whether a netlist is an xschem netlist rather than an extracted one
proc compare::from_schematic {path} {
    set channel [open $path]
    set first [gets $channel]
    close $channel
    return [string match "\*\* sch_path:*" $first]
}

# Give a flip-flop's storage nodes, each of which its netlist must hold
proc compare::storage_nodes {path cell} {
    variable storage
    if {![dict exists $storage $cell]} {
        error "no storage nodes are listed for $cell"
    }
    set channel [open $path]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    dict for {latch nodes} [dict get $storage $cell] {
        foreach {node polarity} $nodes {
            if {$node ni $words} {
                error "the netlist $path has no node $node, which carries the $latch level of $cell"
            }
        }
    }
    return [dict get $storage $cell]
}

# Read the flip-flop pair's ports, netlists, areas and points
proc compare::flop_entry {build liberty kit_lef} {
    variable flop_pair
    variable sides
    lassign $flop_pair ours kit
    set pair [dict create]
    foreach side $sides cell [list $ours $kit] lef [list [file join $build lef $ours.lef] $kit_lef] {
        set netlist [file join $build extracted $cell.spice]
        set area ""
        if {$side eq "kit" || [file exists $lef]} {
            set area [char::lef_area $lef $cell]
        }
        dict set pair $side [dict create cell $cell netlist $netlist ports [deck::ports $netlist $cell] \
            lef $area models [models $netlist] schematic [from_schematic $netlist] storage [storage_nodes $netlist $cell]]
    }
    set inputs [signals $ours $kit [dict get $pair ours ports] [dict get $pair kit ports] Q]
    if {[lsort $inputs] ne {CLK D}} {
        error "$ours has the inputs $inputs, expected CLK and D"
    }
    return [dict merge $pair [flop_points $liberty $kit]]
}

# Write the rows of the flip-flop table
proc compare::flop_table {pair figures} {
    set ours [dict get $figures ours]
    set kit [dict get $figures kit]
    set lines [list "| figure | [dict get $pair ours cell] | [dict get $pair kit cell] | ratio |" "|---|---|---|---|"]
    set rows {}
    foreach {key label} {clock_to_q_rise "clock-to-Q, rising Q" clock_to_q_fall "clock-to-Q, falling Q"
            setup_rise "setup, rising D" setup_fall "setup, falling D" hold_rise "hold, rising D" hold_fall "hold, falling D"} {
        lappend rows "$label (ps)" [expr {[dict get $ours $key] * 1e3}] [expr {[dict get $kit $key] * 1e3}]
    }
    lappend rows "D capacitance (fF)" [expr {[dict get $ours d_capacitance] * 1e3}] [expr {[dict get $kit d_capacitance] * 1e3}]
    lappend rows "CLK capacitance (fF)" [expr {[dict get $ours clk_capacitance] * 1e3}] [expr {[dict get $kit clk_capacitance] * 1e3}]
    foreach {activity changes} $compare::activities {
        lappend rows "energy per cycle, $activity % activity (fJ)" [dict get $ours energy_$activity] [dict get $kit energy_$activity]
    }
    set area [dict get $pair ours lef]
    lappend rows "area (um²)" [expr {$area eq "" ? "" : [dict get $area area]}] [dict get $pair kit lef area]
    lappend rows "mean leakage (pW)" [expr {[dict get $ours leakage] * 1e3}] [expr {[dict get $kit leakage] * 1e3}]
    foreach {name mine theirs} $rows {
        set shown [expr {$mine eq "" ? "not drawn" : [figure $mine]}]
        lappend lines "| $name | $shown | [figure $theirs] | [ratio $mine $theirs] |"
    }
    lappend lines "| devices | [join [dict get $pair ours models] {, }] | [join [dict get $pair kit models] {, }] | |"
    return $lines
}

# Read the kit flip-flop's own characterisation section, or nothing when it is missing
proc compare::read_kitchar {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![string match "## *" $text]} {
        error "$path does not begin with a second-level heading"
    }
    return [string trimright $text]\n
}

# Name the commit of the working tree, and say when it holds changes
proc compare::commit {} {
    if {[catch {exec git rev-parse --short HEAD} hash]} {
        error "cannot read the commit: $hash"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
        error "cannot read the working tree's state: $changes"
    }
    if {$changes ne ""} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

# Compare every pair and write the page
proc compare::main {arguments} {
    variable pairs
    variable flop_pair
    variable kit_library
    variable kit_lef
    variable models
    variable sides
    variable last_line
    global env

    set options [dict create jobs 2 corner tt build build config signoff/tilqa.toml limits signoff/tilqa.limits.toml \
        output doc/compare.md kitchar build/doc/kitchar.md]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        set key [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $key] || [llength $arguments] == 0} {
            error "unknown option or missing value: $word"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set build [dict get $options build]
    set corner ""
    foreach candidate [kit::read_corners [dict get $options limits]] {
        if {[dict get $candidate name] eq [dict get $options corner]} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "the limits name no corner [dict get $options corner]"
    }

    # Extract the kit cells; ours come from the build, as the characteriser reads them
    set cells {}
    foreach {ours kit} [concat $pairs $flop_pair] {
        if {$kit ni $cells} {
            lappend cells $kit
        }
    }
    puts "compare: extracting $cells"
    if {[catch {exec signoff extract [dict get $options config] {*}$cells 2>@1} message]} {
        error "signoff extract failed: $message"
    }

    # Read each pair's ports, mid point, areas and arcs
    set liberty [read_liberty [file join $env(PDK_ROOT) $kit_library]]
    set entries {}
    foreach {ours kit} $pairs {
        set outputs [dict get [arcs::load [file join cells $ours $ours.arcs] $ours] functions]
        set pair [dict create outputs $outputs slew "" load ""]
        foreach side $sides cell [list $ours $kit] lef [list [file join $build lef $ours.lef] [file join $env(PDK_ROOT) $kit_lef]] {
            set netlist [file join $build extracted $cell.spice]
            dict set pair $side [dict create cell $cell netlist $netlist ports [deck::ports $netlist $cell] \
                lef [char::lef_area $lef $cell] models [models $netlist]]
        }
        set pair [plan $pair]
        if {[llength [dict get $pair inputs]] > 0} {
            set pair [dict merge $pair [midpoint $liberty $kit]]
        }
        lappend entries $pair
    }

    # Read the flip-flop pair, which may lack our layout while it is drawn
    set flop [flop_entry $build $liberty [file join $env(PDK_ROOT) $kit_lef]]
    set notes {}
    if {[dict get $flop ours lef] eq ""} {
        lappend notes "[lindex $flop_pair 0] has no LEF in $build/lef, so its area is not given"
    }
    if {[dict get $flop ours schematic]} {
        lappend notes "the [lindex $flop_pair 0] netlist in $build/extracted is its schematic netlist, without parasitics"
    }
    foreach note $notes {
        puts stderr "compare: warning: $note"
    }

    # Write and run one deck for each pair, and one for the flip-flops
    set lines [kit::model_lines [file join $env(PDK_ROOT) $models] [dict get $corner process]]
    set decks {}
    foreach pair [concat $entries [list $flop]] {
        set folder [file join $build compare [dict get $pair ours cell]]
        file mkdir $folder
        set path [file normalize [file join $folder compare.sp]]
        set channel [open $path w]
        if {$pair eq $flop} {
            puts -nonewline $channel [flop_deck $pair $corner $lines]
        } else {
            puts -nonewline $channel [deck $pair $corner $lines]
        }
        close $channel
        lappend decks $path
    }
    puts "compare: [llength $decks] decks, [dict get $options jobs] at a time"
    set outcome [char::run_decks $decks [dict get $options jobs]]

    # Read every deck, which must all have run on one ngspice
    set versions {}
    set done {}
    foreach pair $entries path [lrange $decks 0 end-1] {
        set output [dict get $outcome $path]
        kit::check_log $output $path $last_line
        lappend versions [version $output]
        dict set pair figures [results $pair $corner $output]
        lappend done $pair
        puts "compare: read [dict get $pair ours cell] and [dict get $pair kit cell]"
    }
    set path [lindex $decks end]
    set output [dict get $outcome $path]
    kit::check_log $output $path $last_line
    lappend versions [version $output]
    dict set flop figures [flop_results $flop $corner $output]
    puts "compare: read [lindex $flop_pair 0] and [lindex $flop_pair 1]"
    set versions [lsort -unique $versions]
    if {[llength $versions] != 1} {
        error "the decks ran on different ngspice versions: $versions"
    }

    # Write the page
    set command [join [list tclsh benches/compare.tcl {*}[lmap word $::argv {expr {[string match {* *} $word] ? "'$word'" : $word}}]]]
    set kitchar [read_kitchar [dict get $options kitchar]]
    if {$kitchar eq ""} {
        puts stderr "compare: warning: [dict get $options kitchar] is missing, so the page has no section on the kit flip-flop's own characterisation"
    }
    set run [dict create date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] commit [commit] version [lindex $versions 0]]
    set text [document $done $flop $notes $kitchar $corner $command $run]
    set output [dict get $options output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "compare: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
