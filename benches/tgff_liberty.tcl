# tgff_1 setup and hold between Liberty points

set between_folder [file dirname [file normalize [info script]]]
source [file join $between_folder .. char char.tcl]
source [file join $between_folder .. char libread.tcl]
source [file join $between_folder bench.tcl]

namespace eval between {
    variable cell tgff_1
    variable prefix tilqa

    # The point of the datasheets, the middle of sky130_fd_sc_hd__dfxtp_1's setup table: clock and data slew in ns
    variable sheet_point {0.5 0.5}

    # A table may read below ngspice by this share of the simulated figure, or by this floor in s when larger
    variable share 0.05
    variable floor 2e-12

    # A search above a failing reading starts with this step and narrows to this resolution, in s
    variable step 64e-12
    variable resolution 0.25e-12
}

# Give the geometric midpoints of neighbouring index points
proc between::midpoints {index} {
    if {[llength $index] < 2} {
        error "an index of [llength $index] points has no midpoint"
    }
    set result {}
    for {set i 1} {$i < [llength $index]} {incr i} {
        set low [lindex $index $i-1]
        set high [lindex $index $i]
        if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
            error "the index '[join $index {, }]' is not a rising list of positive slews"
        }
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# List the points between a table's index points: a midpoint of either slew with an index point or a
# midpoint of the other, and the extra points asked, each {clock data} once, by clock slew and then data slew
proc between::points {clock_index data_index {extra {}}} {
    set clock_middles [midpoints $clock_index]
    set data_middles [midpoints $data_index]
    set points {}
    foreach clock [concat $clock_index $clock_middles] {
        foreach data [concat $data_index $data_middles] {
            if {$clock in $clock_middles || $data in $data_middles} {
                lappend points [list $clock $data]
            }
        }
    }
    foreach point $extra {
        lassign $point clock data
        if {$clock < [lindex $clock_index 0] || $clock > [lindex $clock_index end]
                || $data < [lindex $data_index 0] || $data > [lindex $data_index end]} {
            error "the point $clock, $data ns lies outside the table"
        }
        lappend points $point
    }
    return [unique $points]
}

# Keep each point once, sorted by clock slew and then data slew
proc between::unique {points} {
    set found [dict create]
    foreach point $points {
        dict set found [format "%.9g %.9g" {*}$point] $point
    }
    return [lsort -real -index 0 [lsort -real -index 1 [dict values $found]]]
}

# Read the flop's setup and hold tables, refusing any that is not over clock slew and data slew from the clock
proc between::tables {path description} {
    set cell [dict get $description cell]
    set flop [seq::flop $description]
    set found [libread::timing_tables $path $cell {setup_rising hold_rising}]
    set result [dict create]
    foreach {type kind} {setup_rising setup hold_rising hold} {
        if {[dict get $found $type pin] ne [dict get $flop data] || [dict get $found $type related] ne [dict get $flop clock]} {
            error "$path: the $type group of $cell is on [dict get $found $type pin] from [dict get $found $type related], not on [dict get $flop data] from [dict get $flop clock]"
        }
        foreach edge {rise fall} {
            set table [dict get $found $type $edge]
            if {[llength [dict get $table indices]] != 2} {
                error "$path: the $edge table of $type in $cell is not over clock slew and data slew"
            }
            dict set result $kind $edge $table
        }
    }
    return $result
}

# Give the searches of one kind at a point, one for each data edge: the search's name and the table's data edge
proc between::searches {kind} {
    set result {}
    foreach polarity {1 0} {
        set name [seq::search_name $kind $polarity]
        lappend result $polarity $name [lindex [split $name _] 1]
    }
    return $result
}

# Give a kind's readings at every point, in ns: a dict from the point to each search's reading
proc between::readings {tables kind points} {
    set result [dict create]
    foreach point $points {
        lassign $point clock data
        foreach {polarity name edge} [searches $kind] {
            set table [dict get $tables $kind $edge]
            dict set result $point $name [libread::bilinear [dict get $table indices] [dict get $table values] $clock $data \
                "clock slew of the $kind table" "data slew of the $kind table"]
        }
    }
    return $result
}

# Write the deck of one kind and clock slew: at each data slew and data edge, place the moving data edge at
# the table's reading, and search upwards where the output is pushed out further than the characteriser allows
proc between::deck {description corner models netlist ports kind clock_slew entries load} {
    variable step
    variable resolution
    set names [seq::search_names $description $corner]
    set lines [seq::constraint_head $description $corner $models $netlist $ports \
        "[dict get $names cell] $kind between table points at [dict get $corner name], clock slew $clock_slew ns" $load]
    set count [seq::step_count $step $resolution]
    for {set j 0} {$j < [llength $entries]} {incr j} {
        lassign [lindex $entries $j] data_slew reading
        set point [seq::constraint_point $names $clock_slew $data_slew]
        foreach {polarity name edge} [searches $kind] {
            lappend lines {*}[seq::constraint_start $description $names $point $polarity $j]
            lassign [seq::output_checks $names [seq::output_level $description $polarity]] - end_check
            set at [format %.9g [expr {[dict get $reading $name] * 1e-9}]]
            set trial [seq::constraint_trial $description $names $point $polarity $kind]

            # Place the data edge at the reading, then keep whether the output took the new value
            lappend lines "set x = \"$at\"" {*}$trial
            lappend lines "if ok" "set placed = 1" "else" "set placed = 0" "end"
            lappend lines "let t = qb $end_check" "if t" "set captured = 1" "else" "set captured = 0" "end"
            lappend lines "destroy all"
            lappend lines "echo \"between: place $name $j \$placed \$captured\""
            lappend lines {if $placed eq 0}
            lappend lines {*}[seq::search "$name $j" $at [format {%s + %.9g} $at $step] $count $trial]
            lappend lines "end"
            lappend lines [seq::constraint_far $point $kind]
            lappend lines {*}[seq::constraint_close $j $polarity]
        }
    }
    lappend lines "echo \"$deck::last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Read one deck's placements and searches: for each data slew and search, whether the output took the new
# value, and the simulated figure in ns, or "" where the reading already passed
proc between::results {cell output kind entries} {
    set names [lmap {polarity name edge} [searches $kind] {set name}]
    set count [llength $entries]
    set searched [seq::search_results $cell $output $names $count]
    set result [dict create]
    foreach line [split $output \n] {
        if {![string match "between: place *" $line]} {
            continue
        }
        if {![regexp {^between: place (\S+) (\S+) (\S+) (\S+)$} $line -> name index placed captured]
                || $name ni $names || ![string is integer -strict $index] || $index < 0 || $index >= $count
                || $placed ni {0 1} || $captured ni {0 1}} {
            error "$cell: placement line '$line' cannot be read"
        }
        if {[dict exists $result $index $name]} {
            error "$cell: placement line '$line' comes twice"
        }
        set simulated ""
        if {$placed == 0} {
            if {![dict exists $searched $name $index]} {
                error "$cell: the $name reading failed at data slew [expr {$index + 1}] of $count, but no search followed"
            }
            set simulated [expr {[dict get $searched $name $index] * 1e9}]
        } elseif {[dict exists $searched $name $index]} {
            error "$cell: the $name reading passed at data slew [expr {$index + 1}] of $count, yet a search followed"
        }
        dict set result $index $name [dict create captured $captured simulated $simulated]
    }
    for {set j 0} {$j < $count} {incr j} {
        foreach name $names {
            if {![dict exists $result $j $name]} {
                error "$cell: no $name placement for data slew [expr {$j + 1}] of $count"
            }
        }
    }
    return $result
}

# Give how far a reading lies below the simulated figure, in units of the share of the figure or the
# floor, whichever is larger; a reading that passed, or one above the figure, counts as none
proc between::shortfall {reading simulated} {
    variable share
    variable floor
    if {$simulated eq ""} {
        return 0.0
    }
    set unit [expr {max($share * abs($simulated), $floor * 1e9)}]
    return [expr {max(0.0, ($simulated - $reading) / $unit)}]
}

# Judge every point: the worst shortfall with where it lies, and the placements whose output missed
proc between::judge {rows} {
    set worst [dict create units 0.0 where "none"]
    set misses {}
    foreach row $rows {
        dict with row {}
        set units [shortfall $reading $simulated]
        if {$units > [dict get $worst units]} {
            set worst [dict create units $units where [format "%s at CLK %.4g ns, D %.4g ns" $name $clock $data]]
        }
        if {!$captured} {
            lappend misses [format "%s at CLK %.4g ns, D %.4g ns" $name $clock $data]
        }
    }
    return [dict create units [dict get $worst units] where [dict get $worst where] misses $misses]
}

# Read the corner that signoff gives a command
proc between::corner {} {
    global env
    set corner [dict create]
    foreach {key name} {name SIGNOFF_CORNER process SIGNOFF_PROCESS vdd SIGNOFF_VDD temp SIGNOFF_TEMP header SIGNOFF_HEADER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        dict set corner $key $env($name)
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "the corner's $key '[dict get $corner $key]' is not a number"
        }
    }
    return $corner
}

# Simulate every point of one corner and print the figures for signoff
proc between::main {arguments} {
    variable cell
    variable prefix
    variable sheet_point

    set options [dict create liberty "" jobs ""]
    foreach {option value} $arguments {
        if {![dict exists $options [string range $option 2 end]] || [string range $option 0 1] ne "--" || $value eq ""} {
            error "usage: tgff_liberty.tcl ?--liberty FILE? ?--jobs N?"
        }
        dict set options [string range $option 2 end] $value
    }
    set settings [bench::settings]
    set corner [corner]
    set liberty [dict get $options liberty]
    if {$liberty eq ""} {
        set liberty [file join liberty [kit::library_name $prefix $corner].lib]
    }
    # Count the cores without OMP_NUM_THREADS, which signoff sets to 1 for the tools and nproc obeys;
    # every ngspice process still runs one thread
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [expr {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} found] ? 2 : $found}]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs takes a positive count"
    }

    # Read the cell, its netlist and the tables
    set description [arcs::load [file join cells $cell $cell.arcs] $cell]
    set netlist [dict get $settings netlist]
    set ports [deck::ports $netlist $cell]
    deck::check_pins $description $ports
    set tables [tables $liberty $description]

    # Write a deck for each kind and clock slew, at the points between that kind's index points
    set loads [deck::cell_loads $description]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set models [list ".include [file normalize [dict get $corner header]]"]
    set decks {}
    set plan [dict create]
    set total 0
    foreach kind {setup hold} {
        set points {}
        foreach edge {rise fall} {
            lassign [dict get $tables $kind $edge indices] clock_index data_index
            lappend points {*}[between::points $clock_index $data_index [list $sheet_point]]
        }
        set points [unique $points]
        set readings [readings $tables $kind $points]
        incr total [llength $points]
        set groups [dict create]
        foreach point $points {
            lassign $point clock data
            dict lappend groups $clock [list $data [dict get $readings $point]]
        }
        set index 0
        dict for {clock entries} $groups {
            set folder [file join [dict get $settings folder] ${kind}_$index]
            file mkdir $folder
            set path [file join $folder between.sp]
            set channel [open $path w]
            puts -nonewline $channel [deck $description $corner $models $netlist $ports $kind $clock $entries $load]
            close $channel
            lappend decks $path
            dict set plan $path [list $kind $clock $entries]
            incr index
        }
    }
    puts "between: $cell at [dict get $corner name], $total points in [llength $decks] decks from $liberty"
    set outcome [char::run_decks $decks $jobs]

    # Read the decks and judge every point
    set rows {}
    foreach path $decks {
        set output [dict get $outcome $path]
        kit::check_log $output $path $deck::last_line
        lassign [dict get $plan $path] kind clock entries
        set found [results $cell $output $kind $entries]
        for {set j 0} {$j < [llength $entries]} {incr j} {
            lassign [lindex $entries $j] data reading
            foreach {polarity name edge} [searches $kind] {
                set row [dict merge [dict get $found $j $name] [dict create name $name clock $clock data $data reading [dict get $reading $name]]]
                lappend rows $row
                set simulated [dict get $row simulated]
                puts [format "between: %s CLK %.4g ns D %.4g ns, table %.1f ps, %s, %.2f units, %s" $name $clock $data \
                    [expr {[dict get $row reading] * 1000}] \
                    [expr {$simulated eq "" ? "passes at the reading" : [format "ngspice %.1f ps" [expr {$simulated * 1000}]]}] \
                    [shortfall [dict get $row reading] $simulated] \
                    [expr {[dict get $row captured] ? "Q takes D" : "Q misses D"}]]
            }
        }
    }
    set verdict [judge $rows]
    puts [format "between: worst shortfall %.2f units, %s; %d of %d placements miss" [dict get $verdict units] \
        [dict get $verdict where] [llength [dict get $verdict misses]] [llength $rows]]
    foreach miss [dict get $verdict misses] {
        puts "between: Q misses D at the table's reading, $miss"
    }
    puts [format "shortfall_units = %.4f" [dict get $verdict units]]
    puts "misses = [llength [dict get $verdict misses]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {between::main $argv} message]} {
        puts stderr "between: $message"
        exit 1
    }
}
