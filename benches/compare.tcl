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
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "the kit Liberty has no cell $cell"
    }

    # Stop at the next cell, so that a cell without a table never borrows one
    set body [string range $text [expr {$start + 1}] end]
    if {[regexp -indices {\mcell\s*\(} $body span]} {
        set body [string range $body 0 [lindex $span 0]]
    }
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
    set lines [list "* [dict get $pair ours cell] beside [dict get $pair kit cell] at [dict get $corner name]" {*}$models]
    foreach side $sides {
        lappend lines ".include [file normalize [dict get $pair $side netlist]]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param [join $params]"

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
proc compare::document {pairs corner command version} {
    set lines [list "<!-- Generated by benches/compare.tcl from the extracted netlists of each cell pair, do not edit -->"]
    lappend lines "# Tilqa cells beside the kit's" ""
    lappend lines "Each release-1 logic cell of Tilqa is set beside the sky130_fd_sc_hd cell of the same function. Both cells of a pair are simulated in one ngspice deck, on the netlists that `signoff extract` writes for them, with the kit's own [dict get $corner process] models at [dict get $corner vdd] V and [dict get $corner temp] °C. Every simulated figure of the two cells therefore comes from the same run at the same conditions." ""
    lappend lines "celem2k_1 has no counterpart in sky130_fd_sc_hd, so it is not compared." ""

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
    lappend lines "The script runs `signoff extract` on the kit cells of its pair table, takes our cells' netlists from the build, and runs one ngspice process for each pair. This page was written by that command with $version."
    return [join $lines \n]\n
}

# Compare every pair and write the page
proc compare::main {arguments} {
    variable pairs
    variable kit_library
    variable kit_lef
    variable models
    variable sides
    variable last_line
    global env

    set options [dict create jobs 2 corner tt build build config signoff/tilqa.toml limits signoff/tilqa.limits.toml output doc/compare.md]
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
    foreach {ours kit} $pairs {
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

    # Write and run one deck for each pair
    set lines [kit::model_lines [file join $env(PDK_ROOT) $models] [dict get $corner process]]
    set decks {}
    foreach pair $entries {
        set folder [file join $build compare [dict get $pair ours cell]]
        file mkdir $folder
        set path [file normalize [file join $folder compare.sp]]
        set channel [open $path w]
        puts -nonewline $channel [deck $pair $corner $lines]
        close $channel
        lappend decks $path
    }
    puts "compare: [llength $decks] decks, [dict get $options jobs] at a time"
    set outcome [char::run_decks $decks [dict get $options jobs]]

    # Read every deck, which must all have run on one ngspice
    set versions {}
    set done {}
    foreach pair $entries path $decks {
        set output [dict get $outcome $path]
        kit::check_log $output $path $last_line
        lappend versions [version $output]
        dict set pair figures [results $pair $corner $output]
        lappend done $pair
        puts "compare: read [dict get $pair ours cell] and [dict get $pair kit cell]"
    }
    set versions [lsort -unique $versions]
    if {[llength $versions] != 1} {
        error "the decks ran on different ngspice versions: $versions"
    }

    # Write the page
    set command [join [list tclsh benches/compare.tcl {*}[lmap word $::argv {expr {[string match {* *} $word] ? "'$word'" : $word}}]]]
    set output [dict get $options output]
    set channel [open $output w]
    puts -nonewline $channel [document $done $corner $command [lindex $versions 0]]
    close $channel
    puts "compare: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
