#!/usr/bin/env tclsh
# Tilqa command

package require json
package require json::write

namespace eval tilqa {
    variable here [file dirname [file normalize [info script]]]
    variable allChecks {wells edges taps pins grid}
    variable libraryTap {build/gds/tap_1.gds build/lef/tap_1.lef}
    variable usage {usage:
  tilqa check [--template FILE] [--only CHECK,...] [--tap GDS LEF] [--results FILE] [GDS and LEF files]
  tilqa report [--results FILE] [--signoff FILE] [--out FILE]}
}

# Split command-line words into options and plain arguments
proc tilqa::options {words defaults} {
    set options $defaults
    set plain {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {![string match --* $word]} {
            lappend plain $word
            continue
        }
        set key [string range $word 2 end]
        if {![dict exists $defaults $key]} {
            error "unknown option $word"
        }
        set count [expr {$key eq "tap" ? 2 : 1}]
        if {[llength $words] < $count} {
            error "option $word needs $count value(s)"
        }
        if {$count == 1} {
            dict set options $key [lindex $words 0]
        } else {
            dict set options $key [lrange $words 0 $count-1]
        }
        set words [lrange $words $count end]
    }
    return [list $options $plain]
}

# Pair GDS files with the LEF macros of the same name
proc tilqa::pair {files} {
    set gds {}
    set macros [dict create]
    foreach file $files {
        switch -- [file extension $file] {
            .gds { lappend gds $file }
            .lef { set macros [dict merge $macros [lef::read $file]] }
            default { error "$file is neither GDS nor LEF" }
        }
    }
    if {[llength $gds] == 0} {
        error "no GDS file to check"
    }
    return [list $gds $macros]
}

proc tilqa::say {result} {
    dict with result {
        puts "[string toupper $status] $check $cell: $text"
    }
    flush stdout
}

# Run the checks and write the results file
proc tilqa::check {words} {
    variable here
    variable allChecks
    variable libraryTap
    lassign [options $words [dict create template [file join $here template.tcl] only [join $allChecks ,] \
        tap {} results build/tilqa/results.json]] options files

    # Read the template and the kit
    uplevel #0 [list source [file join $here techdata.tcl]]
    uplevel #0 [list source [dict get $options template]]
    ::template::load
    uplevel #0 [list source [file join $here checks.tcl]]
    uplevel #0 [list source [file join $here pins.tcl]]

    # Print each result once, from here
    set ::pins::log ""

    set only [split [dict get $options only] ,]
    foreach name $only {
        if {$name ni $allChecks} {
            error "unknown check $name (known: [join $allChecks {, }])"
        }
    }

    # Default to the project's build
    if {[llength $files] == 0} {
        set files [concat [lsort [glob -nocomplain build/gds/*.gds]] [lsort [glob -nocomplain build/lef/*.lef]]]
    }
    lassign [pair $files] gds macros

    # Read each cell, keeping a failed read as a result
    set results {}
    set views {}
    foreach path $gds {
        if {[catch {check::view $path $macros} view]} {
            set cell [file rootname [file tail $path]]
            foreach name $only {
                set result [check::result $name $cell error $view]
                say $result
                lappend results $result
            }
            continue
        }
        lappend views $view
    }
    puts "tilqa: read [llength $views] of [llength $gds] cells"

    # Cell by cell checks
    foreach view $views {
        foreach name {wells edges grid pins} {
            if {$name ni $only} continue
            if {[catch {check::cell $name $view} result]} {
                set result [check::result $name [dict get $view name] error $result]
            }
            say $result
            lappend results $result
        }
    }

    # Taps against the tap cell named by --tap, the one tap cell in the set,
    # or the library's own
    if {"taps" in $only} {
        set taps [lmap view $views {expr {[dict get $view class] eq "tap" ? $view : [continue]}}]
        set tap_names [lmap view $taps {dict get $view name}]
        if {[catch {
            if {[llength [dict get $options tap]]} {
                lassign [dict get $options tap] tap_gds tap_lef
                if {[catch {check::view $tap_gds [lef::read $tap_lef]} tap]} {
                    error "the tap cell given by --tap cannot be read: $tap"
                }
                if {[dict get $tap class] ne "tap"} {
                    error "[dict get $tap name], given by --tap, is not a CORE WELLTAP cell"
                }
            } elseif {[llength $taps] > 1} {
                error "[llength $taps] tap cells are given ([join $tap_names {, }]); name the row's tap with --tap"
            } elseif {[llength $taps] == 1} {
                set tap [lindex $taps 0]
            } else {
                lassign $libraryTap tap_gds tap_lef
                if {[catch {check::view $tap_gds [lef::read $tap_lef]} tap]} {
                    error "no tap cell to judge against: $tap"
                }
            }
            set found [check::taps $tap $views]
        } message]} {
            set found [lmap view $views {check::result taps [dict get $view name] error $message}]
        }
        foreach result $found {
            say $result
            lappend results $result
        }
    }

    # Write the results
    set skipped [lmap name $allChecks {expr {$name in $only ? [continue] : $name}}]
    write_results [dict get $options results] [dict get $options template] \
        [lmap view $views {dict get $view name}] $only $skipped $results
    set counts [dict create pass 0 fail 0 error 0]
    foreach result $results {
        dict incr counts [dict get $result status]
    }
    puts "tilqa check: [dict get $counts pass] passed, [dict get $counts fail] failed,\
        [dict get $counts error] could not run; wrote [dict get $options results]"
    return [expr {[dict get $counts fail] + [dict get $counts error] > 0 || [llength $results] == 0}]
}

# JSON form of each figure a check writes
#
# Nested figures are Tcl dicts and lists inside, so each key names its shape
# and a key with no known shape stops the write rather than becoming a string.
namespace eval tilqa {
    variable figureShapes {
        distance_um number keepout_um number reach_um number pitch_sites number site number
        labels number required number least number
        layer string side string least_pin string
        free {object number}
        uses {object string} left_out {object string}
        crossings crossings
    }
}

proc tilqa::json_value {shape value} {
    switch -- $shape {
        number {
            if {![string is double -strict $value]} {
                error "figure value '$value' is not a number"
            }
            return $value
        }
        string {
            return [json::write string $value]
        }
        crossings {
            set entries {}
            foreach crossing $value {
                if {[llength $crossing] != 4} {
                    error "crossing '$crossing' is not {pin x y reasons}"
                }
                lassign $crossing pin x y reasons
                lappend entries [json::write object pin [json::write string $pin] \
                    x [json_value number $x] y [json_value number $y] \
                    reasons [json::write array {*}[lmap reason $reasons {json::write string $reason}]]]
            }
            return [json::write array {*}$entries]
        }
        default {
            lassign $shape kind inner
            if {$kind ne "object" || $inner eq ""} {
                error "no JSON form for shape '$shape'"
            }
            set pairs {}
            dict for {key item} $value {
                lappend pairs $key [json_value $inner $item]
            }
            return [json::write object {*}$pairs]
        }
    }
}

proc tilqa::json_figures {figures} {
    variable figureShapes
    set pairs {}
    dict for {key value} $figures {
        if {![dict exists $figureShapes $key]} {
            error "no JSON form for figure '$key'"
        }
        lappend pairs $key [json_value [dict get $figureShapes $key] $value]
    }
    return [json::write object {*}$pairs]
}

proc tilqa::write_results {path template cells only skipped results} {
    json::write indented 1
    set entries {}
    foreach result $results {
        dict with result {
            lappend entries [json::write object check [json::write string $check] \
                cell [json::write string $cell] status [json::write string $status] \
                text [json::write string $text] figures [json_figures $figures]]
        }
    }
    set text [json::write object \
        template [json::write string $template] \
        site [json::write string [template::get site.name]] \
        kit [json::write string [techdata::get kit]] \
        cells [json::write array {*}[lmap cell $cells {json::write string $cell}]] \
        checks [json::write array {*}[lmap name $only {json::write string $name}]] \
        not_run [json::write array {*}[lmap name $skipped {json::write string $name}]] \
        results [json::write array {*}$entries]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc tilqa::main {argv} {
    variable usage
    set words [lassign $argv command]
    switch -- $command {
        check {
            return [check $words]
        }
        report {
            variable here
            uplevel #0 [list source [file join $here report.tcl]]
            return [::report::main $words]
        }
        default {
            puts stderr $usage
            return 2
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tilqa::main $argv} code]} {
        puts stderr "tilqa: $code"
        exit 2
    }
    exit $code
}
