# Pin access check

source [file join [file dirname [file normalize [info script]]] checks.tcl]

namespace eval pins {
    variable magic_script [file join [file dirname [file normalize [info script]]] pins_magic.tcl]

    # Margin of the DRC window around each access shape, in um
    # Every li1, mcon and met1 rule reaches less far.
    variable halo 0.5

    # Limit on Magic's output lines
    # A run prints about 40 lines of its own and 3 for each try, so far more means a runaway.
    variable line_allowance 1000
    variable lines_per_try 10

    variable log stdout
}

# Default Magic command for the kit
proc pins::magic_command {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic's tech file cannot be found"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [list magic -dnull -noconsole -rcfile $rcfile]
}

# Pin-layer rectangles joined to a pin's labels through that layer alone
proc pins::pin_shape {view name layer key} {
    set rects [dict get $view layers $layer]
    set seeds {}
    foreach label [dict get $view $key] {
        lassign $label x y text
        if {$text ne $name} continue
        for {set i 0} {$i < [llength $rects]} {incr i} {
            if {[geom::inside [lindex $rects $i] $x $y]} {
                lappend seeds $i
            }
        }
    }
    set shape {}
    foreach group [geom::groups [llength $rects] [list pins::layer_joined $rects]] {
        foreach i $seeds {
            if {$i in $group} {
                foreach j $group {
                    lappend shape [lindex $rects $j]
                }
                break
            }
        }
    }
    return [lsort -unique $shape]
}

proc pins::layer_joined {rects i j} {
    geom::touch [lindex $rects $i] [lindex $rects $j]
}

# Nets of a view: the pin layer, mcon and met1 joined by contact
#
# Returns a list of nets, each a dict of layer to rectangles plus its names.
proc pins::nets {view layer key} {
    set items {}
    foreach name [list $layer mcon met1] {
        foreach rect [dict get $view layers $name] {
            lappend items [list $name $rect]
        }
    }
    set nets {}
    foreach group [geom::groups [llength $items] [list pins::joined $items]] {
        set net [dict create $layer {} mcon {} met1 {} names {}]
        foreach i $group {
            lassign [lindex $items $i] name rect
            dict lappend net $name $rect
        }
        foreach {labels name} [list $key $layer metal_labels met1] {
            foreach label [dict get $view $labels] {
                lassign $label x y text
                foreach rect [dict get $net $name] {
                    if {[geom::inside $rect $x $y] && $text ni [dict get $net names]} {
                        dict lappend net names $text
                    }
                }
            }
        }
        lappend nets $net
    }
    return $nets
}

# Whether two items of the net list connect
proc pins::joined {items i j} {
    lassign [lindex $items $i] first a
    lassign [lindex $items $j] second b
    if {$first eq $second} {
        return [geom::touch $a $b]
    }
    if {"mcon" in [list $first $second]} {
        return [geom::overlap $a $b]
    }
    return 0
}

# Access shape at a crossing: contact, pad and DRC window, in database units
proc pins::shape {view x y} {
    set dbu [dict get $view dbu]
    set grid [check::to_db $dbu [template::get grid]]
    set size [check::to_db $dbu [techdata::get mcon.width]]
    set pad_x [check::to_db $dbu [template::get access.pad_x]]
    set pad_y [check::to_db $dbu [template::get access.pad_y]]
    set contact [geom::centred $x $y $size $size $grid]
    set pad [geom::centred $x $y $pad_x $pad_y $grid]
    set halo [check::to_db $dbu $pins::halo]
    lassign [geom::bounds [list $contact $pad]] x1 y1 x2 y2
    set window [list [expr {$x1 - $halo}] [expr {$y1 - $halo}] [expr {$x2 + $halo}] [expr {$y2 + $halo}]]
    return [list $contact $pad $window]
}

# Shorts of an access shape to other nets, as reasons
proc pins::shorts {nets layer shape contact pad} {
    set reasons {}
    foreach net $nets {
        set own 0
        foreach rect [dict get $net $layer] {
            if {$rect in $shape} {
                set own 1
                break
            }
        }
        if {$own} continue
        set names [dict get $net names]
        set what [expr {[llength $names] ? "net [join $names /]" : "an unnamed net"}]
        foreach {part name} [list $pad met1 $contact $layer] {
            foreach rect [dict get $net $name] {
                if {[geom::touch $part $rect]} {
                    set label [expr {$name eq "met1" ? "pad" : "contact"}]
                    lappend reasons "$label touches $name of $what"
                    break
                }
            }
        }
    }
    return [lsort -unique $reasons]
}

# Write the Magic script of one cell's tries
proc pins::write_script {folder view tries} {
    set dbu [dict get $view dbu]
    set lines {}
    foreach try $tries {
        lassign $try pin x y contact pad window
        set um [list $pin [check::to_um $dbu $x] [check::to_um $dbu $y]]
        foreach rect [list $contact $pad $window] {
            lappend um [lmap value $rect {check::to_um $dbu $value}]
        }
        lappend lines $um
    }
    set path [file join $folder access.tcl]
    set channel [open $path w]
    puts $channel [list set access_folder $folder]
    puts $channel [list set access_gds [file normalize [dict get $view gds]]]
    puts $channel [list set access_cell [dict get $view name]]
    puts $channel [list set access_tries $lines]
    puts $channel [list source $pins::magic_script]
    close $channel
    return $path
}

# Run Magic on a script, reading at most a counted number of lines
proc pins::run_magic {command script limit} {
    set channel [open |[list {*}$command $script </dev/null 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[llength $lines] > $limit} {
            catch {exec kill [pid $channel]}
            catch {close $channel}
            error "Magic printed more than $limit lines"
        }
    }
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set said [lsearch -inline -glob $lines ERROR:*]
            if {$said eq ""} {
                set said [join [lrange $lines end-4 end] " | "]
            }
            error "Magic exited with status [lindex $code 2]: $said"
        }
        error "Magic failed: $message"
    }
    return $lines
}

# Read Magic's lines into a dict from {pin x y} to the new DRC rules
proc pins::parse {lines tries dbu} {
    set wanted [dict create]
    foreach try $tries {
        lassign $try pin x y
        dict set wanted [list $pin [check::to_um $dbu $x] [check::to_um $dbu $y]] 1
    }
    set found [dict create]
    set done 0
    foreach line $lines {
        if {[string match ERROR:* $line]} {
            error "Magic: [string range $line 7 end]"
        }
        if {$line eq "DONE"} {
            set done 1
            continue
        }
        if {![string match RESULT* $line] && ![string match DONE* $line]} continue
        if {$done} {
            error "line after DONE: $line"
        }
        if {![regexp {^RESULT pin (\S+) x (\S+) y (\S+) expected 0 new_errors (\d+) (ok|blocked)(?: (\S+))?$} \
                $line -> pin x y count verdict rules]} {
            error "unparsed line: $line"
        }
        if {($verdict eq "ok") != ($count == 0) || ($verdict eq "ok") != ($rules eq "")} {
            error "inconsistent line: $line"
        }
        set key [list $pin $x $y]
        if {![dict exists $wanted $key]} {
            error "line for a crossing that was not tried: $line"
        }
        if {[dict exists $found $key]} {
            error "second line for one crossing: $line"
        }
        dict set found $key [split $rules ,]
    }
    if {!$done} {
        error "no DONE line"
    }
    foreach key [dict keys $wanted] {
        if {![dict exists $found $key]} {
            error "no line for pin [lindex $key 0] at [lindex $key 1] [lindex $key 2]"
        }
    }
    return $found
}

# Pins: every judged pin reaches the template's count of free track crossings
#
# Returns one check result for the cell. Its figures hold each pin's free
# count and USE, the pins left out, and every crossing under a pin as
# {pin x y reasons}, free when reasons is empty.
proc check::pins {view {magic_command ""}} {
    set cell [dict get $view name]
    set result [pins::judge $view $magic_command]
    if {$pins::log ne ""} {
        puts $pins::log "pins: $cell: [dict get $result status], [dict get $result text]"
        flush $pins::log
    }
    return $result
}

proc pins::judge {view magic_command} {
    set cell [dict get $view name]
    set dbu [dict get $view dbu]
    set required [template::get pin.access_count]
    if {[catch {
        lassign [check::pin_layer] layer key
        lassign [check::judged_pins $view] uses left_out
    } message]} {
        return [check::result pins $cell error $message]
    }
    set names [dict keys $uses]
    if {[llength $names] == 0} {
        return [check::result pins $cell pass "no pins to judge" \
            [dict create required $required free {} uses {} left_out $left_out]]
    }

    # Crossings under each pin and their shorts to other nets
    set surround [techdata::get mcon.li1_enclosure]
    set extension [techdata::get mcon.li1_extension]
    set nets [nets $view $layer $key]
    set tries {}
    set order {}
    set reasons [dict create]
    set missing {}
    foreach name $names {
        set shape [pin_shape $view $name $layer $key]
        if {[llength $shape] == 0} {
            lappend missing $name
            continue
        }
        foreach {x y} [check::crossings $view] {
            set under 0
            foreach rect $shape {
                if {[geom::inside $rect $x $y]} {
                    set under 1
                    break
                }
            }
            if {!$under} continue
            lassign [shape $view $x $y] contact pad window
            set crossing [list $name [check::to_um $dbu $x] [check::to_um $dbu $y]]
            lappend order $crossing

            # Block a crossing whose contact would add li1 outside the pin, without a Magic try
            if {![geom::encloses $shape $contact [check::to_db $dbu $surround] [check::to_db $dbu $extension]]} {
                dict set reasons $crossing [list "contact not enclosed by $name's $layer\
                    (enclosure [template::clean $surround] um, extension [template::clean $extension] um)"]
                continue
            }
            lappend tries [list $name $x $y $contact $pad $window]
            dict set reasons $crossing [shorts $nets $layer $shape $contact $pad]
        }
    }

    # DRC of every candidate in one Magic run
    if {[llength $tries]} {
        set gds [dict get $view gds]
        if {![file isfile $gds]} {
            return [check::result pins $cell error "GDS $gds is missing"]
        }
        close [file tempfile folder]
        file delete $folder
        file mkdir $folder
        set code [catch {
            if {$magic_command eq ""} {
                set magic_command [magic_command]
            }
            set script [write_script $folder $view $tries]
            set limit [expr {$pins::line_allowance + $pins::lines_per_try * [llength $tries]}]
            set found [parse [run_magic $magic_command $script $limit] $tries $dbu]
        } message]
        file delete -force $folder
        if {$code} {
            return [check::result pins $cell error "Magic's tries could not be read: $message"]
        }
        dict for {crossing rules} $found {
            dict set reasons $crossing [concat $rules [dict get $reasons $crossing]]
        }
    }

    # Count free crossings and name what blocks the rest
    set free [dict create]
    set verdicts {}
    set parts {}
    set blocked {}
    set failing {}
    foreach name $names {
        set count 0
        set total 0
        foreach crossing $order {
            lassign $crossing pin x y
            if {$pin ne $name} continue
            incr total
            set against [dict get $reasons $crossing]
            lappend verdicts [list $pin $x $y $against]
            if {[llength $against] == 0} {
                incr count
            } else {
                lappend blocked "$pin at ($x, $y): [join $against {, }]"
            }
        }
        dict set free $name $count
        if {$name in $missing} {
            lappend parts "$name has no label on its $layer, 0 free"
        } else {
            lappend parts "$name $count of $total crossings free"
        }
        if {$count < $required} {
            lappend failing $name
        }
    }

    set least ""
    dict for {name count} $free {
        if {$least eq "" || $count < [dict get $free $least]} {
            set least $name
        }
    }
    set figures [dict create required $required free $free least [dict get $free $least] least_pin $least \
        crossings $verdicts uses $uses left_out $left_out]
    set text "[join $parts {, }] ($required required)"
    if {[llength $blocked]} {
        append text "; blocked: [join $blocked {; }]"
    }
    if {[llength $failing]} {
        return [check::result pins $cell fail "[join $failing {, }] below $required free crossings: $text" $figures]
    }
    return [check::result pins $cell pass $text $figures]
}
