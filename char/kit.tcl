# Kit models and corners

namespace eval kit {
    variable corner_keys {name process vdd temp}
}

# Read one process section of the kit's combined model library
proc kit::model_lines {library process} {
    if {![file readable $library]} {
        error "cannot read the model library $library"
    }
    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel

    set folder [file dirname [file normalize $library]]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            set inside 0
            break
        }
        if {[lindex $words 0] eq ".include"} {
            set path [string trim [lindex [regexp -inline -nocase {^\s*\.include\s+(.*)$} $line] 1] " \"'"]
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $folder $path]
            }
            lappend result ".include $path"
        } elseif {[lindex $words 0] eq ".param"} {
            lappend result [string trim $line]
        } elseif {[lindex $words 0] ne "" && ![string match "\\**" [lindex $words 0]]} {
            error "section '$process' of $library has a line this reader does not know: '[string trim $line]'"
        }
    }
    if {!$found} {
        error "the model library $library has no section '$process'"
    }
    if {$inside} {
        error "section '$process' of $library has no .endl"
    }
    if {[lsearch -glob $result ".include *"] < 0} {
        error "section '$process' of $library includes no model file"
    }
    return $result
}

# Read the [[corner]] tables of a sign-off limits file
proc kit::read_corners {path} {
    variable corner_keys
    if {![file readable $path]} {
        error "cannot read the corners file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [check_corner $current $path]
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path line $number: cannot read '$text'"
        }
        if {[regexp {^"([^"]*)"$} $value -> word]} {
            set value $word
        } elseif {![string is double -strict $value]} {
            error "$path line $number: '$value' is neither a number nor a string"
        }
        if {$key in $corner_keys} {
            dict set current $key $value
        }
    }
    if {$current ne ""} {
        lappend corners [check_corner $current $path]
    }
    if {[llength $corners] == 0} {
        error "$path has no \[\[corner\]\]"
    }
    return $corners
}

# Refuse a corner without every key
proc kit::check_corner {corner path} {
    variable corner_keys
    foreach key $corner_keys {
        if {![dict exists $corner $key]} {
            error "$path line [dict get $corner line]: the corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path line [dict get $corner line]: $key is not a number"
        }
    }
    return [dict remove $corner line]
}

# Name a corner's library as the kit does: process, temperature, supply
proc kit::library_name {prefix corner} {
    set temp [dict get $corner temp]
    set degrees [format %03d [expr {abs(round($temp))}]]
    if {$temp < 0} {
        set degrees n[string trimleft $degrees 0]
    }
    set supply [format %.2f [dict get $corner vdd]]
    return [format "%s_%s_%sC_%s" $prefix [dict get $corner process] $degrees [string map {. v} $supply]]
}

# Refuse an ngspice log with an error or without the deck's last line
proc kit::check_log {output deck last} {
    if {[regexp -line -nocase {^.*(error|timestep too small|failed).*$} $output line]} {
        error "ngspice reported a problem in $deck: '[string trim $line]'"
    }
    if {![string match "*$last*" $output]} {
        error "ngspice did not finish $deck"
    }
}
