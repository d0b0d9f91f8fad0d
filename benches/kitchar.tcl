# The kit's flop through our characteriser

set kitchar_folder [file dirname [file normalize [info script]]]
source [file join $kitchar_folder .. char char.tcl]
source [file join $kitchar_folder .. char libread.tcl]

namespace eval kitchar {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    variable models sky130A/libs.tech/combined/sky130.lib.spice

    # Points of the kit's own tables: clock slews and loads of cell_rise, slews of the constraint tables
    variable clock_slews {0.01 0.122474 1.5}
    variable clock_loads {0.0005 0.00900162 0.162058}
    variable constraint_slews {0.01 0.5 1.5}

    # Bounds beyond which a difference names a fault of the method
    variable ratio_low 0.7
    variable ratio_high 1.4
    variable share 0.3
    variable margin_ns 0.1
}

# Look up a kit table at exactly one of its points
proc kitchar::at {table first {second ""}} {
    set indices [dict get $table indices]
    set i [lsearch -real [lindex $indices 0] $first]
    set j [expr {$second eq "" ? 0 : [lsearch -real [lindex $indices 1] $second]}]
    if {$i < 0 || $j < 0} {
        error "the kit table has no point at $first $second"
    }
    return [lindex [dict get $table values] $i $j]
}

# Judge one row: a clock-to-output ratio, or a setup or hold at the table's middle point
proc kitchar::judge {kind ours kit {middle 0}} {
    variable ratio_low
    variable ratio_high
    variable share
    variable margin_ns
    if {$kind eq "delay"} {
        set ratio [expr {$ours / $kit}]
        return [expr {$ratio < $ratio_low || $ratio > $ratio_high ? "fault" : ""}]
    }
    set difference [expr {abs($ours - $kit)}]
    if {$middle && $difference > $margin_ns && $difference > $share * abs($kit)} {
        return fault
    }
    return ""
}

# Write the page's table rows and collect the faults
proc kitchar::rows {ours kit} {
    variable clock_slews
    variable clock_loads
    variable constraint_slews
    set lines {}
    set faults {}
    lappend lines "| figure | clock slew (ns) | load (pF) | ours (ns) | kit (ns) | ratio |" "|---|---|---|---|---|---|"
    foreach {edge label} {rise "clock to Q rising" fall "clock to Q falling"} {
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            for {set j 0} {$j < [llength $clock_loads]} {incr j} {
                set slew [lindex $clock_slews $i]
                set load [lindex $clock_loads $j]
                set value [lindex [dict get $ours clock tables $edge delay] $i $j]
                set reference [at [dict get $kit rising_edge $edge] $slew $load]
                set verdict [judge delay $value $reference]
                lappend lines [format "| %s | %g | %g | %.4f | %.4f | %s%.2f%s |" $label $slew $load $value $reference \
                    [expr {$verdict eq "" ? "" : "**"}] [expr {$value / $reference}] [expr {$verdict eq "" ? "" : "**"}]]
                if {$verdict ne ""} {
                    lappend faults [format "%s at %g ns and %g pF: ratio %.2f" $label $slew $load [expr {$value / $reference}]]
                }
            }
        }
    }
    lappend lines "" "| figure | clock slew (ns) | data slew (ns) | ours (ns) | kit (ns) | difference (ps) | ratio |" "|---|---|---|---|---|---|---|"
    set middle [expr {[llength $constraint_slews] / 2}]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        foreach {edge label} {rise "rising D" fall "falling D"} {
            for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
                for {set j 0} {$j < [llength $constraint_slews]} {incr j} {
                    set clock_slew [lindex $constraint_slews $i]
                    set data_slew [lindex $constraint_slews $j]
                    set value [lindex [dict get $ours constraint $i ${kind}_$edge] $j]
                    set reference [at [dict get $kit $type $edge] $clock_slew $data_slew]
                    set verdict [judge constraint $value $reference [expr {$i == $middle && $j == $middle}]]
                    set ratio none
                    if {$value * $reference > 0 && abs($reference) >= 0.01} {
                        set ratio [format %.2f [expr {$value / $reference}]]
                    }
                    set mark [expr {$verdict eq "" ? "" : "**"}]
                    lappend lines [format "| %s, %s | %g | %g | %.4f | %.4f | %s%.0f%s | %s |" $kind $label $clock_slew $data_slew \
                        $value $reference $mark [expr {($value - $reference) * 1000}] $mark $ratio]
                    if {$verdict ne ""} {
                        lappend faults [format "%s for %s at %g and %g ns: %.4f ns against %.4f ns" $kind $label $clock_slew $data_slew $value $reference]
                    }
                }
            }
        }
    }
    return [list $lines $faults]
}

# Give the range of the clock-to-output ratios
proc kitchar::ratio_range {ours kit} {
    variable clock_slews
    variable clock_loads
    set ratios {}
    foreach edge {rise fall} {
        for {set i 0} {$i < [llength $clock_slews]} {incr i} {
            for {set j 0} {$j < [llength $clock_loads]} {incr j} {
                lappend ratios [expr {[lindex [dict get $ours clock tables $edge delay] $i $j] \
                    / [at [dict get $kit rising_edge $edge] [lindex $clock_slews $i] [lindex $clock_loads $j]]}]
            }
        }
    }
    set ratios [lsort -real $ratios]
    return [list [lindex $ratios 0] [lindex $ratios end]]
}

# Sum up the setup and hold differences in a sentence
proc kitchar::constraint_summary {ours kit} {
    variable constraint_slews
    set larger 0
    set count 0
    set widest [dict create setup 0.0 hold 0.0]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        foreach edge {rise fall} {
            for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
                for {set j 0} {$j < [llength $constraint_slews]} {incr j} {
                    set value [lindex [dict get $ours constraint $i ${kind}_$edge] $j]
                    set reference [at [dict get $kit $type $edge] [lindex $constraint_slews $i] [lindex $constraint_slews $j]]
                    incr count
                    if {$value > $reference} {
                        incr larger
                    }
                    if {abs($value - $reference) > [dict get $widest $kind]} {
                        dict set widest $kind [expr {abs($value - $reference)}]
                    }
                }
            }
        }
    }
    return [format "Our setup or hold is the larger, that is the more demanding, at %d of the %d constraint points. Setup differs from the kit's by at most %.0f ps and hold by at most %.0f ps. The kit states its criterion only as a 10 %% delay degradation (`violation_delay_degrade_pct`), and not the load on Q, the trip point of its degradation or how it settles the end of a search, so differences of a few tens of picoseconds, largest at the slowest slews, are within what the two methods leave open." \
        $larger $count [expr {[dict get $widest setup] * 1000}] [expr {[dict get $widest hold] * 1000}]]
}

# Write the page
proc kitchar::document {ours kit corner run} {
    variable cell
    variable ratio_low
    variable ratio_high
    variable share
    variable margin_ns
    lassign [rows $ours $kit] table faults
    lassign [ratio_range $ours $kit] lowest highest
    set lines [list "## $cell through the project's flop characteriser" ""]
    lappend lines "The kit's $cell is characterised here by the same sequential code that characterises tgff_1, on the netlist that `signoff extract` writes for it, with the kit's [dict get $corner process] models at [dict get $corner vdd] V and [dict get $corner temp] °C. Each figure is set beside the kit's own sky130_fd_sc_hd__tt_025C_1v80 at the same table point. Clock-to-Q is read at three clock slews and three loads of the kit's `cell_rise` index, and setup and hold at every point of the kit's 3 by 3 constraint tables (clock slew by data slew). Setup and hold are found where clock-to-Q is pushed out by 10 % over its value with the data edge far away, with 8 fF on Q." ""
    lappend lines {*}$table ""
    lappend lines "### Reading the figures" ""
    lappend lines [format "Clock-to-Q lies between %.2f and %.2f times the kit's figure. The kit's tables come from the kit's own characterisation and not from this netlist, so model and extraction differences are expected to move delays by a factor of 0.8 to 1.2 at tt. A clock-to-Q ratio outside %g to %g, or a setup or hold at the middle point (0.5 ns on both pins) more than %d %% and more than %g ps away from the kit's, would name a fault of the method, and the script then fails and lists it below. Near the fastest slews setup and hold lie close to zero, where a sign can differ without a fault, so no ratio is given where the two figures differ in sign or the kit's lies within 10 ps of zero." \
        $lowest $highest $ratio_low $ratio_high [expr {round($share * 100)}] [expr {$margin_ns * 1000}]] ""
    lappend lines [constraint_summary $ours $kit] ""
    if {[llength $faults] == 0} {
        lappend lines "No figure is beyond those bounds." ""
    } else {
        lappend lines "These figures are beyond those bounds:" ""
        foreach fault $faults {
            lappend lines "- $fault"
        }
        lappend lines ""
    }
    lappend lines "### Run" ""
    lappend lines "| item | value |" "|---|---|"
    foreach {key label} {date date commit commit ngspice ngspice decks "ngspice processes" runs "transient runs"} {
        lappend lines "| $label | [dict get $run $key] |"
    }
    lappend lines "" "You regenerate this section with `make kitchar`, which extracts the kit cell and runs `tclsh benches/kitchar.tcl`."
    return [list [join $lines \n]\n $faults]
}

# Characterise the kit's flop at the typical corner and write the page
proc kitchar::main {arguments} {
    variable cell
    variable kit_library
    variable models
    variable clock_slews
    variable clock_loads
    variable constraint_slews
    global env

    lassign [char::options {jobs "" build build limits signoff/tilqa.limits.toml out build/doc/kitchar.md} $arguments] options names
    if {[llength $names] > 0} {
        error "unexpected arguments: $names"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [expr {[catch {exec nproc} count] ? 2 : $count}]
    }
    set build [dict get $options build]
    set corner ""
    foreach candidate [kit::read_corners [dict get $options limits]] {
        if {[dict get $candidate name] eq "tt"} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "[dict get $options limits] has no tt corner"
    }
    set kit [libread::timing_tables [file join $env(PDK_ROOT) $kit_library] $cell {rising_edge setup_rising hold_rising}]

    # Write the decks: clock to output, and setup and hold for each clock slew
    set description [arcs::load [file join [file dirname [info script]] $cell.arcs] $cell]
    set netlist [file join $build extracted $cell.spice]
    set ports [deck::ports $netlist $cell]
    deck::check_pins $description $ports
    set lines [kit::model_lines [file join $env(PDK_ROOT) $models] [dict get $corner process]]
    set kitbuild [file join $build kitchar]
    set decks {}
    lappend decks [char::write_deck $kitbuild $corner $cell clock \
        [seq::clock_deck $description $corner $lines $netlist $ports $clock_slews $clock_loads]]
    set index 0
    foreach slew $constraint_slews {
        lappend decks [char::write_deck $kitbuild $corner $cell constraint_$index \
            [seq::constraint_deck $description $corner $lines $netlist $ports $slew $constraint_slews 0.008]]
        incr index
    }
    puts "kitchar: [llength $decks] decks for $cell at tt, $jobs at a time"
    set outcome [char::run_decks $decks $jobs]

    # Read them as the characteriser does
    set ours [dict create]
    set runs 0
    foreach path $decks {
        set output [dict get $outcome $path]
        seq::check_capture $cell $output
        kit::check_log $output $path $deck::last_line
        incr runs [regexp -all {Initial Transient Solution} $output]
        set family [file tail [file dirname $path]]
        if {$family eq "clock"} {
            dict set ours clock [seq::clock_tables $description $corner $clock_slews $clock_loads \
                [deck::results $output edge 10] [deck::results $output step 7]]
        } else {
            dict set ours constraint [string range $family end end] [seq::constraint_row $cell $output [llength $constraint_slews]]
        }
    }
    if {[catch {exec ngspice -v} banner] && $banner eq "" || ![regexp {ngspice-([0-9.]+)} $banner -> version]} {
        error "ngspice -v does not name ngspice's version"
    }

    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with changes not yet committed"
    }
    set run [dict create date [clock format [clock seconds] -format %Y-%m-%d] commit $commit ngspice $version \
        decks [llength $decks] runs $runs]
    lassign [document $ours $kit $corner $run] text faults
    file mkdir [file dirname [dict get $options out]]
    set channel [open [dict get $options out] w]
    puts -nonewline $channel $text
    close $channel
    puts "kitchar: wrote [dict get $options out]"
    if {[llength $faults] > 0} {
        error "[llength $faults] figures name a fault of the method: [join $faults {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kitchar::main $argv} message]} {
        puts stderr "kitchar: $message"
        exit 1
    }
}
