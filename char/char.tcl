# Tilqa characteriser

set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder kit.tcl]
source [file join $char_folder arcs.tcl]
source [file join $char_folder deck.tcl]
source [file join $char_folder seq.tcl]
source [file join $char_folder liberty.tcl]
source [file join $char_folder verilog.tcl]

namespace eval char {
    variable prefix tilqa
    variable typical tt
}

# Work out each event's figures at one table point
proc char::figures {description events steps row corner slew_ns load_pf} {
    lassign $row i j number delay_time low_time high_time supply_charge input_charge leak_current final
    set vdd [dict get $corner vdd]
    set event [lindex $events $number]
    lassign [deck::timing $slew_ns $load_pf [dict get $description drive]] ramp step

    # Find the step of this event
    set index [lsearch -exact [lmap s $steps {dict get $s event}] $number]
    if {$index < 0} {
        error "[dict get $description cell]: event $number has no step"
    }
    set start [expr {$index * $step}]
    set input_time [expr {$start + $ramp * $deck::input_threshold / 100.0}]

    # Refuse a point whose output has not reached its rail
    set rail [expr {[dict get $event out_edge] eq "rise" ? $vdd : 0.0}]
    if {abs($final - $rail) > $deck::settle_band * $vdd} {
        error [format "%s: %s %s to %s %s at slew %g ns, load %g pF: the output ends at %.4f V, not settled at %g V" \
            [dict get $description cell] [dict get $event pin] [dict get $event edge] [dict get $event output] \
            [dict get $event out_edge] $slew_ns $load_pf $final $rail]
    }

    set energy [expr {-$vdd * ($supply_charge - $leak_current * $step)}]
    if {[dict get $event out_edge] eq "rise"} {
        set energy [expr {$energy - $load_pf * 1e-12 * $vdd * $vdd}]
    }
    return [dict create \
        delay [expr {($delay_time - $input_time) * 1e9}] \
        slew [expr {abs($high_time - $low_time) * 1e9}] \
        energy [expr {$energy * 1e12}] \
        capacitance [expr {abs($input_charge) / $vdd * 1e12}]]
}

# Pick the slowest of several events at one point, with its own slew and energy
proc char::slowest {candidates} {
    if {[llength $candidates] == 0} {
        error "no event to pick from"
    }
    set worst ""
    foreach candidate $candidates {
        if {$worst eq "" || [dict get $candidate delay] > [dict get $worst delay]} {
            set worst $candidate
        }
    }
    return $worst
}

# Group a pin's events into Liberty timing groups: output and condition
proc char::groups {events} {
    set result [dict create]
    set number 0
    foreach event $events {
        set key [list [dict get $event output] [dict get $event when]]
        dict lappend result $key $number
        incr number
    }
    return $result
}

# Build the tables of one input pin from its deck's rows
proc char::pin_tables {description corner events steps rows} {
    set slews $deck::slews
    set loads [deck::cell_loads $description]
    set points [dict create]
    foreach row $rows {
        lassign $row i j number
        if {![string is integer -strict $i] || ![string is integer -strict $j] || ![string is integer -strict $number]
                || $i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads] || $number < 0 || $number >= [llength $events]} {
            error "[dict get $description cell]: result row '$row' is out of the table"
        }
        dict set points "$i $j $number" [figures $description $events $steps $row $corner [lindex $slews $i] [lindex $loads $j]]
    }

    # Refuse a deck that lost a point
    set expected [expr {[llength $slews] * [llength $loads] * [llength $events]}]
    if {[dict size $points] != $expected} {
        error "[dict get $description cell]: [dict size $points] of $expected results came back"
    }

    set timing {}
    dict for {key numbers} [groups $events] {
        lassign $key output when
        set group_events [lmap n $numbers {lindex $events $n}]
        set group [dict create output $output when $when sense [arcs::sense $group_events] tables [dict create]]
        foreach edge {rise fall} {
            set chosen {}
            foreach n $numbers {
                if {[dict get [lindex $events $n] out_edge] eq $edge} {
                    lappend chosen $n
                }
            }
            if {[llength $chosen] == 0} {
                continue
            }
            foreach figure {delay slew energy} {
                dict set group tables $edge $figure {}
            }
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row_values [dict create delay {} slew {} energy {}]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set worst [slowest [lmap n $chosen {dict get $points "$i $j $n"}]]
                    foreach figure {delay slew energy} {
                        dict lappend row_values $figure [dict get $worst $figure]
                    }
                }
                foreach figure {delay slew energy} {
                    dict set group tables $edge $figure [concat [dict get $group tables $edge $figure] [list [dict get $row_values $figure]]]
                }
            }
        }
        lappend timing $group
    }

    # Take the pin's capacitance at the table's middle, the larger over the events of each input edge
    set middle_slew [expr {[llength $slews] / 2}]
    set middle_load [expr {[llength $loads] / 2}]
    set capacitance [dict create]
    foreach edge {rise fall} {
        set largest ""
        set number 0
        foreach event $events {
            if {[dict get $event edge] eq $edge} {
                set value [dict get $points "$middle_slew $middle_load $number" capacitance]
                if {$largest eq "" || $value > $largest} {
                    set largest $value
                }
            }
            incr number
        }
        if {$largest eq ""} {
            error "[dict get $description cell]: no [dict get [lindex $events 0] pin] $edge event moves an output"
        }
        dict set capacitance $edge $largest
    }
    return [dict create timing $timing capacitance $capacitance]
}

# Turn the leakage rows into Liberty conditions and powers in nW
proc char::leakage {description corner states rows} {
    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    if {[llength $rows] != [llength $states]} {
        error "$cell: [llength $rows] of [llength $states] leakage states came back"
    }
    set result {}
    foreach state $states row $rows {
        lassign $state vector present
        set levels [lassign $row index current]
        if {$index != [llength $result]} {
            error "$cell: leakage row '$row' is out of order"
        }

        # Check the outputs, which also proves the arc description against the netlist
        foreach output [dict get $description outputs] level $levels {
            set expected [expr {[arcs::output_level $description $output $vector $present] * $vdd}]
            if {abs($level - $expected) > $deck::logic_band * $vdd} {
                error [format "%s: with %s the output %s is %.3f V, expected %.3f V" $cell [arcs::condition $vector] $output $level $expected]
            }
        }
        set when [arcs::condition $vector]
        if {$present ne ""} {
            set output [lindex [dict get $description outputs] 0]
            set term [expr {[arcs::output_level $description $output $vector $present] ? $output : "!$output"}]
            set when [expr {$when eq "" ? $term : "$when&$term"}]
        }
        lappend result [dict create when $when power [expr {-$current * $vdd * 1e9}]]
    }
    return $result
}

# Run decks in parallel, one ngspice process each, at most jobs at once
proc char::run_decks {decks jobs} {
    variable running
    variable outcome
    set running 0
    set outcome [dict create]
    set queue $decks
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue deck]
            set folder [file dirname $deck]
            set channel [open "|sh -c {cd \"\$1\" && exec ngspice -b \"\$2\"} sh [list $folder] [list [file tail $deck]] 2>@1" r]
            fconfigure $channel -blocking 0
            dict set outcome $deck ""
            fileevent $channel readable [list char::collect $channel $deck]
            incr running
        }
        vwait char::running
    }
    return $outcome
}

# Gather one deck's output, and its exit status at the end
proc char::collect {channel deck} {
    variable running
    variable outcome
    dict append outcome $deck [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict append outcome $deck "\nchar: ngspice exited with an error: $message\n"
    }
    set log [file rootname $deck].log
    set out [open $log w]
    puts -nonewline $out [dict get $outcome $deck]
    close $out
    puts "char: ran [join [lrange [file split [file dirname $deck]] end-2 end] /]"
    incr running -1
}

# Read a cell's size and area from the macro of that name in a LEF
proc char::lef_area {path cell} {
    if {![file readable $path]} {
        error "$cell: cannot read the LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        error "$cell: the LEF $path has no macro $cell"
    }
    set stop [string first "\nEND $cell" $text $start]
    if {$stop < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $stop] -> width height]} {
        error "$cell: the macro $cell in $path has no SIZE"
    }
    return [dict create width $width height $height area [expr {$width * $height}]]
}

# Split a command line into options over their defaults and the names after them
proc char::options {defaults arguments} {
    set options [dict create {*}$defaults]
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $options $key] || [llength $arguments] == 0} {
                error "unknown option or missing value: $word"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } else {
            lappend names $word
        }
    }
    return [list $options $names]
}

# Characterise cells at corners and write Liberty and Verilog
proc char::main {arguments} {
    variable prefix
    variable typical
    global env

    lassign [options {jobs "" corners "" build build limits signoff/tilqa.limits.toml cells cells} $arguments] \
        options names
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [expr {[catch {exec nproc} count] ? 2 : $count}]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs takes a positive count"
    }
    set build [dict get $options build]
    set cells_folder [dict get $options cells]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    # Pick the corners and cells
    set corners [kit::read_corners [dict get $options limits]]
    if {[dict get $options corners] ne ""} {
        set wanted [split [dict get $options corners] ,]
        set corners [lmap c $corners {expr {[dict get $c name] in $wanted ? $c : [continue]}}]
        if {[llength $corners] != [llength $wanted]} {
            error "unknown corner in '[dict get $options corners]'"
        }
    }
    if {[llength $names] == 0} {
        foreach path [lsort [glob -nocomplain -directory $cells_folder */*.arcs]] {
            lappend names [file rootname [file tail $path]]
        }
    }
    if {[llength $names] == 0} {
        error "no cell to characterise"
    }

    # Read each cell and check its pins against its netlist
    set descriptions [dict create]
    foreach cell $names {
        set description [arcs::load [file join $cells_folder $cell $cell.arcs] $cell]
        set netlist [file join $build extracted $cell.spice]
        set ports [deck::ports $netlist $cell]
        deck::check_pins $description $ports
        dict set descriptions $cell [dict create description $description netlist $netlist ports $ports]
    }

    # Write every deck: one for each cell, corner and input or flop figure, and one for leakage
    set decks {}
    set long {}
    set plan [dict create]
    foreach corner $corners {
        set models [kit::model_lines $library [dict get $corner process]]
        dict for {cell entry} $descriptions {
            set description [dict get $entry description]
            if {[arcs::flop_of $description] ne ""} {
                foreach {path kind} [flop_decks $build $corner $models $entry] {
                    lappend long $path
                    dict set plan $path [dict merge $kind [dict create corner $corner cell $cell]]
                }
                continue
            }
            foreach pin [dict get $description inputs] {
                set events [arcs::events $description $pin]
                if {[llength $events] == 0} {
                    error "$cell: input $pin moves no output"
                }
                set steps [arcs::sequence $description $events]
                set text [deck::delay $description $corner $models [dict get $entry netlist] [dict get $entry ports] $pin $events $steps]
                set path [write_deck $build $corner $cell $pin $text]
                lappend decks $path
                dict set plan $path [dict create kind delay corner $corner cell $cell pin $pin events $events steps $steps]
            }
        }
        dict for {cell entry} $descriptions {
            set description [dict get $entry description]
            set states [deck::leakage_states $description]
            set text [deck::leakage $description $corner $models [dict get $entry netlist] [dict get $entry ports] $states]
            set path [write_deck $build $corner $cell leakage $text]
            lappend decks $path
            dict set plan $path [dict create kind leakage corner $corner cell $cell states $states]
        }
    }

    # Start the flops' decks first, because they run longest
    set decks [concat $long $decks]
    puts "char: [llength $decks] decks for [dict size $descriptions] cells at [llength $corners] corners, $jobs at a time"
    set outcome [run_decks $decks $jobs]

    # Read every deck's results
    set results [dict create]
    set constraint_rows [dict create]
    foreach path $decks {
        set output [dict get $outcome $path]
        set entry [dict get $plan $path]
        set corner [dict get $entry corner]
        set cell [dict get $entry cell]
        set description [dict get $descriptions $cell description]
        set key [list [dict get $corner name] $cell]
        set kind [dict get $entry kind]
        if {$kind in {clock constraint pulse}} {
            seq::check_capture $cell $output
        }
        kit::check_log $output $path $deck::last_line
        if {$kind eq "delay"} {
            set rows [deck::results $output point 10]
            dict set results $key pins [dict get $entry pin] [pin_tables $description $corner [dict get $entry events] [dict get $entry steps] $rows]
        } elseif {$kind eq "clock"} {
            dict set results $key flop clock [seq::clock_tables $description $corner $deck::slews \
                [deck::cell_loads $description] [deck::results $output edge 10] [deck::results $output step 7]]
        } elseif {$kind eq "constraint"} {
            set table [dict get $entry table]
            set count [llength [lindex [seq::constraint_index $table] 1]]
            dict set constraint_rows $key $table [dict get $entry index] [seq::constraint_row $cell $output $count $table]
        } elseif {$kind eq "pulse"} {
            dict set results $key flop pulse [seq::pulse_row $cell $output [llength [seq::pulse_slews]]]
        } else {
            set count [expr {2 + [llength [dict get $description outputs]]}]
            set rows [deck::results $output leak $count]
            dict set results $key leakage [leakage $description $corner [dict get $entry states] $rows]
        }
    }

    # Gather the setup and hold tables of each flop from its decks
    dict for {key tables} $constraint_rows {
        dict for {table entries} $tables {
            dict set results $key flop constraint $table [seq::constraint_table [lindex $key 1] $table $entries]
        }
    }

    # Write one Liberty file for each corner
    file mkdir [file join $build liberty]
    foreach corner $corners {
        set cells {}
        dict for {cell entry} $descriptions {
            set area [dict get [lef_area [file join $build lef $cell.lef] $cell] area]
            lappend cells [dict merge [dict get $results [list [dict get $corner name] $cell]] \
                [dict create description [dict get $entry description] area $area]]
        }
        set name [kit::library_name $prefix $corner]
        set path [file join $build liberty $name.lib]
        set channel [open $path w]
        puts -nonewline $channel [liberty::library $name $corner $cells $deck::slews [seq::pulse_slews]]
        close $channel
        puts "char: wrote $path"
    }

    # Write the Verilog models with delays from the typical corner
    set typical_found 0
    foreach corner $corners {
        if {[dict get $corner name] eq $typical} {
            set typical_found 1
        }
    }
    if {$typical_found} {
        file mkdir [file join $build verilog]
        foreach path [lsort [glob -directory $cells_folder */*.v]] {
            set cell [file rootname [file tail $path]]
            set timing {}
            set flop {}
            if {[dict exists $results [list $typical $cell] pins]} {
                set timing [dict get $results [list $typical $cell] pins]
            }
            if {[dict exists $results [list $typical $cell] flop]} {
                set flop [dict merge [dict get $results [list $typical $cell] flop] \
                    [dict create description [dict get $descriptions $cell description]]]
            }
            set out [file join $build verilog $cell.v]
            set channel [open $out w]
            puts -nonewline $channel [verilog::model $path $cell $timing $flop]
            close $channel
        }
        puts "char: wrote the Verilog models in [file join $build verilog]"
    }
}

# Write a flop's decks at one corner: clock to output, a setup and a hold deck for each clock slew of its
# table, and the pulse widths
proc char::flop_decks {build corner models entry} {
    set description [dict get $entry description]
    set cell [dict get $description cell]
    set netlist [dict get $entry netlist]
    set ports [dict get $entry ports]
    set loads [deck::cell_loads $description]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set result {}

    set text [seq::clock_deck $description $corner $models $netlist $ports $deck::slews $loads]
    lappend result [write_deck $build $corner $cell clock $text] [dict create kind clock]
    foreach table {setup hold} {
        lassign [seq::constraint_index $table] clock_slews data_slews
        set index 0
        foreach slew $clock_slews {
            set text [seq::constraint_deck $description $corner $models $netlist $ports $slew $data_slews $load $table]
            lappend result [write_deck $build $corner $cell ${table}_$index $text] [dict create kind constraint table $table index $index]
            incr index
        }
    }
    set text [seq::pulse_deck $description $corner $models $netlist $ports [seq::pulse_slews] $load]
    lappend result [write_deck $build $corner $cell pulse $text] [dict create kind pulse]
    return $result
}

# Write one deck into its own run folder
proc char::write_deck {build corner cell family text} {
    set folder [file join $build char [dict get $corner name] $cell $family]
    file mkdir $folder
    set path [file normalize [file join $folder $family.sp]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
