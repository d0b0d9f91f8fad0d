# Cell drawing procedures

source [file join [file dirname [file normalize [info script]]] .. tilqa geom.tcl]

namespace eval draw {
    variable cell ""
    variable sites 0
    variable class ""
    variable script ""
    variable pins {}
    variable per_um 0
    variable hints
    array set hints {}
    variable layers
    array set layers {
        ndiff ndiffusion  pdiff pdiffusion  poly polysilicon
        ndc ndcontact  pdc pdcontact  pc pcontact
        psd psubstratepdiff  nsd nsubstratendiff
        psc psubstratepcontact  nsc nsubstratencontact
        li1 locali  mcon viali  met1 metal1
        nwell nwell  pwell pwell
    }
}

# Report an error against the layout script
proc draw::fail {message} {
    variable script
    error "draw: [file tail $script]: $message"
}

# Read a template value for the layout script
proc draw::value {key} {
    if {[catch {template::get $key} result]} {
        fail $result
    }
    return $result
}

# Read a kit rule for the layout script
proc draw::rule {name} {
    if {[catch {techdata::get $name} result]} {
        fail $result
    }
    return $result
}

# Convert um to Magic internal units, refusing a point off the grid
proc draw::units {um} {
    variable per_um
    set grid [value grid]
    set steps [expr {$um / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "coordinate $um um is off the $grid um grid"
    }
    set internal [expr {$um * $per_um}]
    if {abs($internal - round($internal)) > 1e-6} {
        fail "coordinate $um um is off Magic's internal grid"
    }
    return [expr {round($internal)}]
}

proc draw::set_box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty box $x1 $y1 $x2 $y2"
    }
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

# Paint one rectangle on a named layer
proc draw::rect {layer x1 y1 x2 y2} {
    variable layers
    if {![info exists layers($layer)]} {
        fail "unknown layer '$layer' (known: [lsort [array names layers]])"
    }
    set_box $x1 $y1 $x2 $y2
    paint $layers($layer)
}

# Start a cell on the template
proc draw::begin {name site_count class_name} {
    variable cell $name
    variable sites $site_count
    variable class $class_name
    variable script [info script]
    variable pins {}
    variable hints
    array unset hints
    if {$script eq ""} {
        set script $name.tcl
    }
    if {$class_name ni {logic tap fill}} {
        fail "unknown cell class '$class_name'"
    }

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *

    # Measure Magic's internal units per um
    variable per_um
    box 0 0 1um 1um
    set per_um [lindex [box values] 2]

    set width [expr {$site_count * [value site.width]}]
    set height [value site.height]
    variable cell_width $width

    # Rails, wells and bands from the edge profile
    set profile_class [expr {$class_name eq "tap" ? "tap" : "logic"}]
    foreach shape [template::profile $profile_class] {
        lassign $shape layer y1 y2 overhang
        set x1 [expr {-$overhang}]
        set x2 [expr {$width + $overhang}]
        switch -- $layer {
            met1 - li1 - nwell { rect $layer $x1 $y1 $x2 $y2 }
            nsdm - psdm { hint [string toupper $layer] $x1 $y1 $x2 $y2 }
            marker { hint STDCELL $x1 $y1 $x2 $y2 }
            default { fail "no drawing rule for profile layer '$layer'" }
        }
    }

    # Rail contacts on every vertical track
    set half [expr {[rule mcon.width] / 2.0}]
    foreach x [template::tracks_x $site_count] {
        foreach y [list 0 $height] {
            rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # P-well under the n side, for the VNB label
    rect pwell 0 0 $width [value nwell.y1]

    property FIXED_BBOX "0 0 [units $width] [units $height]"
    property LEFsite [value site.name]
    property LEFsymmetry "X Y"
    switch -- $class_name {
        logic { property LEFclass "CORE" }
        tap { property LEFclass "CORE WELLTAP" }
        fill { property LEFclass "CORE SPACER" }
    }
}

# Collect a mask hint rectangle, written by draw::end
proc draw::hint {name x1 y1 x2 y2} {
    variable hints
    lappend hints($name) [units $x1] [units $y1] [units $x2] [units $y2]
}

# Add the collected mask hints to a saved cell file
#
# Magic 8.3.629's property command reads uninitialised memory when it parses
# a MASKHINTS_ value, and then keeps only some of its rectangles, depending on
# the environment. Its .mag reader parses the same text correctly, so the
# hints are written into the file and the cell is read back from it.
proc draw::write_hints {path} {
    variable hints
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach name [lsort [array names hints]] {
        lappend lines "string MASKHINTS_$name $hints($name)"
    }
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "string MASKHINTS_*" $line]} continue
        if {$line eq "<< end >>"} {
            if {[string first "<< properties >>" $text] < 0} {
                lappend kept "<< properties >>"
            }
            lappend kept {*}$lines
        }
        lappend kept $line
    }
    if {[lindex $kept end] ne "<< end >>"} {
        fail "saved file $path has no end line"
    }
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}

# Column of diffusion or tap contacts centred on x, with li1 over them
proc draw::contacts {kind x y1 y2} {
    if {$kind ni {ndc pdc psc nsc}} {
        fail "unknown contact kind '$kind'"
    }
    set size [rule rule.licon.1]
    set space [rule rule.licon.2]
    set overhang [rule rule.li.5]
    set span [expr {$y2 - $y1}]
    set count [expr {int(floor(($span + $space) / ($size + $space) + 1e-9))}]
    if {$count < 1} {
        fail "no room for a contact between y $y1 and $y2"
    }
    set used [expr {$count * $size + ($count - 1) * $space}]
    set start [snap_down [expr {$y1 + ($span - $used) / 2.0}]]
    set x1 [expr {$x - $size / 2.0}]
    set x2 [expr {$x + $size / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set bottom [expr {$start + $k * ($size + $space)}]
        rect $kind $x1 $bottom $x2 [expr {$bottom + $size}]
    }
    rect li1 $x1 [expr {$start - $overhang}] $x2 [expr {$start + $used + $overhang}]
    return $count
}

proc draw::snap_down {um} {
    set grid [value grid]
    return [format %.4f [expr {floor($um / $grid + 1e-6) * $grid}]]
}

# Poly contact centred on x y, with its poly and li1 pads
proc draw::polycontact {x y} {
    set half [expr {[rule rule.licon.1] / 2.0}]
    set side [rule rule.licon.8]
    set end [rule rule.licon.8a]
    set overhang [rule rule.li.5]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect poly [expr {$x - $half - $side}] [expr {$y - $half - $end}] [expr {$x + $half + $side}] [expr {$y + $half + $end}]
    rect li1 [expr {$x - $half}] [expr {$y - $half - $overhang}] [expr {$x + $half}] [expr {$y + $half + $overhang}]
}

# Draw a pin on li1 and label it on a track crossing
#
# Magic writes a label's text at the centre of its box, so the box is centred
# on the crossing nearest the pin's centre (ties to the lower y, then the lower
# x). A crossing counts only where the pin encloses its access contact by the
# kit's li1 rule around mcon, as in the pins check.
proc draw::pin {name direction x1 y1 x2 y2 {use signal}} {
    variable pins
    variable sites
    if {$direction ni {input output inout}} {
        fail "pin $name: unknown direction '$direction'"
    }
    if {$use ni {signal clock analog}} {
        fail "pin $name: unknown use '$use' (signal, clock or analog)"
    }
    rect li1 $x1 $y1 $x2 $y2

    # Work in internal units, doubled so that the centre stays whole
    set left [units $x1]
    set bottom [units $y1]
    set right [units $x2]
    set top [units $y2]
    set centre_x [expr {$left + $right}]
    set centre_y [expr {$bottom + $top}]
    set grid [units [value grid]]
    set size [units [rule mcon.width]]
    set surround [rule mcon.li1_enclosure]
    set extension [rule mcon.li1_extension]
    set outline [list [list $left $bottom $right $top]]

    # Find the nearest crossing whose contact the pin encloses
    set best {}
    set inside 0
    foreach y [template::tracks_y] {
        set track_y [units $y]
        if {$track_y <= $bottom || $track_y >= $top} {
            continue
        }
        foreach x [template::tracks_x $sites] {
            set track_x [units $x]
            if {$track_x <= $left || $track_x >= $right} {
                continue
            }
            incr inside
            set contact [geom::centred $track_x $track_y $size $size $grid]
            if {![geom::encloses $outline $contact [units $surround] [units $extension]]} {
                continue
            }
            set distance [expr {(2 * $track_x - $centre_x) ** 2 + (2 * $track_y - $centre_y) ** 2}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $track_x $track_y]
            }
        }
    }
    if {$best eq "" && !$inside} {
        fail "pin $name: no track crossing inside $x1 $y1 $x2 $y2"
    }
    if {$best eq ""} {
        fail "pin $name: no track crossing inside $x1 $y1 $x2 $y2 has its access contact\
            ([rule mcon.width] um) enclosed by the pin (enclosure [template::clean $surround] um,\
            extension [template::clean $extension] um)"
    }

    # Label the largest box centred on it
    lassign $best distance track_x track_y
    set half_x [expr {min($track_x - $left, $right - $track_x)}]
    set half_y [expr {min($track_y - $bottom, $top - $track_y)}]
    box values [expr {$track_x - $half_x}] [expr {$track_y - $half_y}] \
        [expr {$track_x + $half_x}] [expr {$track_y + $half_y}]
    label $name c locali
    lappend pins [list $name $direction $use]
}

# Label the supply and well ports, order the ports and write the views
proc draw::end {{outdir build}} {
    variable cell
    variable class
    variable pins
    variable cell_width
    set height [value site.height]
    set half_rail [expr {[value rail.met1_width] / 2.0}]

    set ports $pins
    set_box 0 [expr {$height - $half_rail}] $cell_width [expr {$height + $half_rail}]
    label VPWR c metal1
    lappend ports {VPWR inout power}
    set_box 0 [expr {-$half_rail}] $cell_width $half_rail
    label VGND c metal1
    lappend ports {VGND inout ground}
    if {$class ne "tap"} {
        set_box 0 [value nwell.y1] $cell_width $height
        label VPB c nwell
        lappend ports {VPB inout power}
        set_box 0 0 $cell_width [value nwell.y1]
        label VNB c pwell
        lappend ports {VNB inout ground}
    }

    set index 0
    foreach port $ports {
        lassign $port name direction use
        incr index
        findlabel $name
        port make $index
        port $name class $direction
        port $name use $use
    }

    select top cell
    foreach folder {mag gds lef} {
        file mkdir [file join $outdir $folder]
    }

    # Save and read back from inside the folder, because a path given to
    # save renames the cell, and flush reads the file where save put it
    set here [pwd]
    cd [file join $outdir mag]
    save $cell
    write_hints $cell.mag
    flush $cell
    cd $here
    select top cell

    gds write [file join $outdir gds $cell.gds]
    lef write [file join $outdir lef $cell.lef]
    puts "draw: wrote $cell ([llength $ports] ports)"
}
