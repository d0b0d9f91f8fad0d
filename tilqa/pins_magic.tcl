# Pin access tries in Magic

source [file join [file dirname [info script]] geom.tcl]

namespace eval access {
    variable per_um 0
}

# Convert um to internal units, refusing a point between them
proc access::units {um} {
    variable per_um
    set internal [expr {$um * $per_um}]
    if {abs($internal - round($internal)) > 1e-6} {
        error "coordinate $um um is off Magic's internal grid"
    }
    return [expr {round($internal)}]
}

proc access::set_box {rect} {
    box values {*}[lmap um $rect {units $um}]
}

# DRC errors under a window, as a dict from message to boxes
proc access::errors {window} {
    set_box $window
    drc check
    drc catchup
    set found [dict create]
    foreach {message boxes} [drc listall why] {
        dict lappend found $message {*}$boxes
    }
    return $found
}

# Rule name of a DRC message, from its closing parentheses
proc access::rule {message} {
    if {[regexp {\(([^()\s]+)\)\s*$} $message -> name]} {
        return $name
    }
    return [string trim [regsub -all {[^A-Za-z0-9.]+} $message _] _]
}

# Error boxes of the second set not covered by the same rule in the first
proc access::added {before after} {
    set count 0
    set rules {}
    dict for {message boxes} $after {
        set old [expr {[dict exists $before $message] ? [dict get $before $message] : {}}]
        foreach rect $boxes {
            if {[llength [geom::subtract [list $rect] $old]]} {
                incr count
                set name [rule $message]
                if {$name ni $rules} {
                    lappend rules $name
                }
            }
        }
    }
    return [list $count $rules]
}

proc access::same {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {message boxes} $first {
        if {![geom::same $boxes [dict get $second $message]]} {
            return 0
        }
    }
    return 1
}

# Try every crossing and print one line for each
proc access::run {folder gds cell tries} {
    variable per_um
    if {![file isfile $gds]} {
        error "no GDS $gds"
    }
    cd $folder
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }
    load $cell
    snap internal
    box 0 0 1um 1um
    set per_um [lindex [box values] 2]
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "DRC style drc(full) is missing"
    }

    # Keep a saved copy, so that flush restores the cell after each try
    save $cell

    foreach try $tries {
        lassign $try pin x y contact pad window
        set before [errors $window]

        # Place the pad, then the contact on it
        set_box $pad
        paint metal1
        set_box $contact
        paint viali
        set after [errors $window]

        # Restore the cell and confirm that nothing of the try is left
        flush $cell
        if {![same $before [errors $window]]} {
            error "pin $pin at $x $y: the cell was not restored after the try"
        }

        lassign [added $before $after] count rules
        if {$count == 0} {
            puts "RESULT pin $pin x $x y $y expected 0 new_errors 0 ok"
        } else {
            puts "RESULT pin $pin x $x y $y expected 0 new_errors $count blocked [join $rules ,]"
        }
    }
    puts "DONE"
}

if {[catch {access::run $access_folder $access_gds $access_cell $access_tries} message]} {
    puts "ERROR: $message"
    exit 1
}
quit -noprompt
