# Tilqa row checks on GDS and LEF views

source [file join [file dirname [info script]] gds.tcl]
source [file join [file dirname [info script]] lef.tcl]
source [file join [file dirname [info script]] geom.tcl]

namespace eval check {
    # Layers of each keep-out, by their tech-data GDS keys
    variable keepoutLayers {
        diff {diff tap} poly poly licon licon npc npc li1 li1 mcon mcon met1 met1
        nwell nwell nsdm nsdm psdm psdm hvtp hvtp via via met2 met2 via2 via2
        met3 met3 via3 via3 met4 met4 via4 via4 met5 met5
    }

    # Layers the wells check judges; the rest belong to the edges check
    variable wellLayers {nwell nsdm psdm}

    # A coordinate far outside any cell, in database units
    variable far 100000000
}

# Build a cell view from its GDS and its LEF macro
#
# Lengths are kept in database units. The class is "tap" for a CORE
# WELLTAP macro and "logic" for every other one. A cell whose SITE, height
# or width does not fit the template still gives a view, whose frame lists
# each mismatch, so that every check asked for it can fail.
proc check::view {gds_path macros} {
    set flat [gds::load $gds_path]
    set name [dict get $flat name]
    if {![dict exists $macros $name]} {
        error "no LEF macro for $name (from $gds_path)"
    }
    set macro [dict get $macros $name]
    set dbu [dict get $flat dbu]
    lassign [dict get $macro size] width height
    set site [template::get site.width]
    set sites [expr {round($width / $site)}]
    set class [expr {[dict get $macro class] eq "CORE WELLTAP" ? "tap" : "logic"}]

    # Compare the macro's site and size with the template
    set frame {}
    set wanted [template::get site.name]
    set found [dict get $macro site]
    if {$found eq ""} {
        lappend frame "no SITE, template $wanted"
    } elseif {$found ne $wanted} {
        lappend frame "SITE $found, template $wanted"
    }
    set row [template::get site.height]
    if {abs($height - $row) > 1e-6} {
        lappend frame "height [template::clean $height] um, template $row um"
    }
    if {$sites < 1 || abs($width - $sites * $site) > 1e-6} {
        lappend frame "width [template::clean $width] um, not a whole number of $site um sites"
    }

    set layers [dict create]
    foreach key [techdata::keys] {
        if {[string match gds.* $key]} {
            set layer [string range $key 4 end]
            dict set layers $layer [gds::rects $flat [techdata::get $key]]
        }
    }
    dict set layers marker [gds::rects $flat [template::get marker.layer]]
    set present [lsort -unique [concat [lmap shape [dict get $flat shapes] {lindex $shape 0}] \
        [lmap text [dict get $flat texts] {lindex $text 0}]]]
    set labels [gds::texts $flat [techdata::get gds.li1.label]]
    set metal_labels [gds::texts $flat [techdata::get gds.met1.label]]
    return [dict create name $name class $class sites $sites dbu $dbu frame $frame \
        width [to_db $dbu $width] height [to_db $dbu $height] \
        layers $layers present $present labels $labels metal_labels $metal_labels \
        pins [dict get $macro pins] gds $gds_path]
}

proc check::to_db {dbu um} {
    return [expr {round($um / $dbu)}]
}

proc check::to_um {dbu count} {
    return [template::clean [format %.4f [expr {$count * $dbu}]]]
}

# Rectangles of a named check layer, which may span several GDS layers
proc check::layer {view name} {
    variable keepoutLayers
    set keys [expr {[dict exists $keepoutLayers $name] ? [dict get $keepoutLayers $name] : [list $name]}]
    set rects {}
    foreach key $keys {
        lappend rects {*}[dict get $view layers $key]
    }
    return $rects
}

# Profile rectangles of one layer for a view's class, in database units
proc check::profile {view name} {
    set dbu [dict get $view dbu]
    set width [dict get $view width]
    set rects {}
    foreach shape [template::profile [dict get $view class]] {
        lassign $shape layer y1 y2 overhang
        if {$layer ne $name} continue
        set over [to_db $dbu $overhang]
        lappend rects [list [expr {-$over}] [to_db $dbu $y1] [expr {$width + $over}] [to_db $dbu $y2]]
    }
    return $rects
}

proc check::result {check cell status text {figures {}}} {
    return [dict create check $check cell $cell status $status text $text figures $figures]
}

# Text of a view that does not fit the site, or empty
proc check::misfit {view} {
    set frame [dict get $view frame]
    if {![llength $frame]} {
        return ""
    }
    return "does not fit the [template::get site.name] site ([join $frame {; }])"
}

# Run one cell check, which fails on a cell that does not fit the site
proc check::cell {name view} {
    set misfit [misfit $view]
    if {$misfit ne ""} {
        return [result $name [dict get $view name] fail $misfit]
    }
    return [check::$name $view]
}

# Compare one layer with its profile inside the keep-out strip of each side edge
#
# Returns a list of problems, each {side kind rect}, where kind is "extra"
# for drawn area outside the profile and "missing" for profile area not drawn.
proc check::strip_problems {view name {kinds {extra missing}}} {
    variable far
    set dbu [dict get $view dbu]
    set width [dict get $view width]
    set depth [to_db $dbu [template::get keepout.$name]]
    set drawn [layer $view $name]
    set profile [profile $view $name]
    set problems {}
    foreach side {left right} {
        if {$side eq "left"} {
            set window [list -$far -$far [expr {min($depth, $width)}] $far]
        } else {
            set window [list [expr {max($width - $depth, 0)}] -$far $far $far]
        }
        set here [geom::clip $drawn {*}$window]
        set wanted [geom::clip $profile {*}$window]
        if {"extra" in $kinds} {
            foreach rect [geom::subtract $here $wanted] {
                lappend problems [list $side extra $rect]
            }
        }
        if {"missing" in $kinds} {
            foreach rect [geom::subtract $wanted $here] {
                lappend problems [list $side missing $rect]
            }
        }
    }
    return $problems
}

# Compare one layer with its profile over the whole cell
proc check::cell_problems {view name {kinds {extra missing}}} {
    set drawn [layer $view $name]
    set profile [profile $view $name]
    set problems {}
    if {"extra" in $kinds} {
        foreach rect [geom::subtract $drawn $profile] {
            lappend problems [list cell extra $rect]
        }
    }
    if {"missing" in $kinds} {
        foreach rect [geom::subtract $profile $drawn] {
            lappend problems [list cell missing $rect]
        }
    }
    return $problems
}

proc check::describe {view name problem} {
    lassign $problem side kind rect
    set dbu [dict get $view dbu]
    set class [dict get $view class]
    lassign [lmap value $rect {to_um $dbu $value}] x1 y1 x2 y2
    switch -- $side/$kind {
        cell/extra {
            return "$name at x $x1 to $x2, y $y1 to $y2 is not in the $class profile"
        }
        cell/missing {
            return "$name of the $class profile is not drawn at x $x1 to $x2, y $y1 to $y2"
        }
        left/extra - right/extra {
            return "$name at x $x1 to $x2, y $y1 to $y2 lies within [template::get keepout.$name] um of the $side edge\
                and is not in the $class profile"
        }
    }
    return "$name of the $class profile is not drawn at x $x1 to $x2, y $y1 to $y2 by the $side edge"
}

# Wells: n-well and implants match the class profile at both side edges
proc check::wells {view} {
    variable wellLayers
    set problems {}
    foreach name $wellLayers {
        foreach problem [strip_problems $view $name] {
            lappend problems [describe $view $name $problem]
        }
    }
    set cell [dict get $view name]
    if {[llength $problems]} {
        return [result wells $cell fail [join $problems "; "]]
    }
    return [result wells $cell pass "n-well, nsdm and psdm match the [dict get $view class] profile at both side edges"]
}

# Least distance from a side edge of each layer's shapes outside the profile
#
# Returns {layer side distance} for the nearest shape, distances in
# database units, or an empty list when no shape lies outside the profile.
proc check::nearest {view name} {
    set width [dict get $view width]
    set best {}
    foreach rect [geom::subtract [layer $view $name] [profile $view $name]] {
        lassign $rect x1 y1 x2 y2
        foreach side {left right} distance [list $x1 [expr {$width - $x2}]] {
            if {$best eq "" || $distance < [lindex $best 2]} {
                set best [list $name $side $distance]
            }
        }
    }
    return $best
}

# Edges: no shape within its keep-out of a side edge, rails and marker as profiled
#
# Extra area is judged only in the keep-out strips, because straps may leave
# the rails inside the cell, but every part of a profiled rail must be drawn.
proc check::edges {view} {
    variable keepoutLayers
    variable wellLayers
    set dbu [dict get $view dbu]
    set problems {}
    set tightest {}
    dict for {name keys} $keepoutLayers {
        if {$name in $wellLayers} continue
        set found [concat [strip_problems $view $name extra] [cell_problems $view $name missing]]
        foreach problem $found {
            lappend problems [describe $view $name $problem]
        }

        # Track the smallest margin to the keep-out over every layer
        set near [nearest $view $name]
        if {$near ne ""} {
            set margin [expr {[lindex $near 2] - [to_db $dbu [template::get keepout.$name]]}]
            if {$tightest eq "" || $margin < [lindex $tightest 3]} {
                set tightest [list {*}$near $margin]
            }
        }
    }

    # Compare the marker over the whole cell
    foreach problem [cell_problems $view marker] {
        lappend problems [describe $view marker $problem]
    }

    # Name the layers passed over and refuse any other
    set judged [list [template::get marker.layer]]
    dict for {name keys} $keepoutLayers {
        foreach key $keys {
            lappend judged [techdata::get gds.$key]
        }
    }
    set passed {}
    foreach layer [dict get $view present] {
        if {$layer in $judged} continue
        set entry [lsearch -inline -exact -index 1 [template::unjudged] $layer]
        if {$entry ne ""} {
            lappend passed "[lindex $entry 0] ($layer)"
            continue
        }
        lappend problems "shapes or labels on GDS layer $layer, which the edges check does not judge"
    }

    set cell [dict get $view name]
    set figures {}
    set text "no shape within its keep-out of a side edge, rails and marker as profiled"
    if {$tightest ne ""} {
        lassign $tightest name side distance margin
        set figures [dict create layer $name side $side distance_um [to_um $dbu $distance] \
            keepout_um [template::get keepout.$name]]
        append text "; nearest is $name, [to_um $dbu $distance] um from the $side edge\
            (keep-out [template::get keepout.$name] um)"
    }
    if {[llength $passed]} {
        append text "; not judged: [join $passed {, }]"
    }
    if {[llength $problems]} {
        if {[llength $passed]} {
            lappend problems "not judged: [join $passed {, }]"
        }
        return [result edges $cell fail [join $problems "; "] $figures]
    }
    return [result edges $cell pass $text $figures]
}

namespace eval check {
    # USE values of the pins the grid and pins checks judge, and of those they leave out
    variable judgedUses {SIGNAL CLOCK ANALOG SCAN TIEOFF}
    variable supplyUses {POWER GROUND}

    # Pin layers the grid and pins checks can read, with the view key of their labels
    variable pinLabels {li1 labels}
}

# Pins to judge: every LEF pin but the supplies and wells
#
# Returns two dicts from pin name to USE, the judged pins and those left
# out. The LEF reader gives a pin with no USE its default, SIGNAL.
proc check::judged_pins {view} {
    variable judgedUses
    variable supplyUses
    set uses [dict create]
    set left_out [dict create]
    dict for {name pin} [dict get $view pins] {
        set use [dict get $pin use]
        if {$use in $judgedUses} {
            dict set uses $name $use
        } elseif {$use in $supplyUses} {
            dict set left_out $name $use
        } else {
            error "pin $name has USE $use, which is neither judged ([join $judgedUses {, }]) nor a supply ([join $supplyUses { or }])"
        }
    }
    return [list $uses $left_out]
}

# Group pin names by USE, as "SIGNAL (A, B), CLOCK (CLK)"
proc check::by_use {uses} {
    set groups [dict create]
    dict for {name use} $uses {
        dict lappend groups $use $name
    }
    set parts {}
    dict for {use names} $groups {
        lappend parts "$use ([join $names {, }])"
    }
    return [join $parts {, }]
}

# Template's pin layer and the view key of its labels
proc check::pin_layer {} {
    variable pinLabels
    set layer [template::get pin.layer]
    if {![dict exists $pinLabels $layer]} {
        error "the template's pin.layer is $layer, but the grid and pins checks read pins on [join [dict keys $pinLabels] {, }] only"
    }
    return [list $layer [dict get $pinLabels $layer]]
}

# Track crossings of a view, in database units
proc check::crossings {view} {
    set dbu [dict get $view dbu]
    set points {}
    foreach y [template::tracks_y] {
        foreach x [template::tracks_x [dict get $view sites]] {
            lappend points [to_db $dbu $x] [to_db $dbu $y]
        }
    }
    return $points
}

# Grid: each judged pin has its labels on the pin layer, each on a track crossing
proc check::grid {view} {
    set dbu [dict get $view dbu]
    set crossings [crossings $view]
    set cell [dict get $view name]
    if {[catch {
        lassign [pin_layer] layer key
        lassign [judged_pins $view] uses left_out
    } message]} {
        return [result grid $cell error $message]
    }

    set problems {}
    set count 0
    foreach name [dict keys $uses] {
        set found [lsearch -all -inline -index 2 -exact [dict get $view $key] $name]
        if {[llength $found] == 0} {
            lappend problems "pin $name has no $layer label"
            continue
        }
        foreach label $found {
            lassign $label x y
            set on 0
            foreach {cx cy} $crossings {
                if {$cx == $x && $cy == $y} {
                    set on 1
                    break
                }
            }
            if {!$on} {
                lappend problems "pin $name is labelled at ([to_um $dbu $x], [to_um $dbu $y]), off the track crossings"
            } else {
                incr count
            }
        }
    }

    set figures [dict create labels $count uses $uses left_out $left_out]
    set judged [expr {[dict size $uses] ? [by_use $uses] : "none"}]
    set omitted [expr {[dict size $left_out] ? [by_use $left_out] : "none"}]
    if {[llength $problems]} {
        return [result grid $cell fail [join $problems "; "] $figures]
    }
    return [result grid $cell pass "$count pin labels on $layer, each on a track crossing; judged $judged;\
        left out $omitted" $figures]
}

# Centres of the tap contacts of a tap view, split by the implant around them
#
# A contact counts when it sits on tap diffusion; under psdm it taps the
# substrate (LU.2), under nsdm in the n-well it taps the well (LU.3).
proc check::tap_contacts {view} {
    set ptap {}
    set ntap {}
    foreach contact [dict get $view layers licon] {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set on_tap 0
        foreach rect [dict get $view layers tap] {
            if {[geom::inside $rect $x $y]} {
                set on_tap 1
            }
        }
        if {!$on_tap} continue
        set kind ""
        foreach rect [dict get $view layers psdm] {
            if {[geom::inside $rect $x $y]} {
                set kind p
            }
        }
        foreach rect [dict get $view layers nsdm] {
            if {[geom::inside $rect $x $y]} {
                set kind [expr {$kind eq "" ? "n" : "both"}]
            }
        }
        switch -- $kind {
            p { lappend ptap [list $x $y] }
            n { lappend ntap [list $x $y] }
        }
    }
    return [list $ptap $ntap]
}

# Diffusion of a logic view, split into n (under nsdm) and p (under psdm)
proc check::diffusion {view} {
    set ndiff {}
    set pdiff {}
    foreach rect [dict get $view layers diff] {
        set n [geom::clip [dict get $view layers nsdm] {*}$rect]
        set p [geom::clip [dict get $view layers psdm] {*}$rect]
        lappend ndiff {*}$n
        lappend pdiff {*}$p
    }
    return [list $ndiff $pdiff]
}

# Farthest point of a diffusion rectangle from its nearest tap contact
#
# Contacts sit at the left tap's centres and again one pitch to the right.
# The distance is the larger of the x and y offsets, because Magic grows the
# tap reach as a square (LU.2, LU.3). Within a row the y offset stays under
# the cell height, far below the reach, so the rectangle's corners and the
# points halfway between a left and a right contact are the candidates.
proc check::farthest {x1 x2 y1 y2 contacts pitch} {
    set centres {}
    foreach contact $contacts {
        lassign $contact cx cy
        lappend centres [list $cx $cy] [list [expr {$cx + $pitch}] $cy]
    }
    set points [list $x1 $x2]
    foreach left $contacts {
        foreach right $contacts {
            set middle [expr {([lindex $left 0] + [lindex $right 0] + $pitch) / 2.0}]
            if {$middle > $x1 && $middle < $x2} {
                lappend points $middle
            }
        }
    }
    set worst 0.0
    foreach x $points {
        foreach y [list $y1 $y2] {
            set nearest ""
            foreach centre $centres {
                lassign $centre cx cy
                set distance [expr {max(abs($x - $cx), abs($y - $cy))}]
                if {$nearest eq "" || $distance < $nearest} {
                    set nearest $distance
                }
            }
            set worst [expr {max($worst, $nearest)}]
        }
    }
    return $worst
}

# Taps: with taps at the template's pitch, every diffusion of every logic
# cell, placed at every site between two taps, lies within the kit's
# latch-up reach of a tap contact centre
proc check::taps {tap_view views} {
    set dbu [dict get $tap_view dbu]
    set site [to_db $dbu [template::get site.width]]
    set pitch_sites [template::get tap.pitch_sites]
    set pitch [expr {$pitch_sites * $site}]
    set reach [techdata::get latchup]
    set tap_name [dict get $tap_view name]
    set tap_sites [dict get $tap_view sites]

    # Judge the tap cell, and give every other cell an error without one
    set unusable [misfit $tap_view]
    if {$unusable eq ""} {
        lassign [tap_contacts $tap_view] ptap ntap
        if {[llength $ptap] == 0 || [llength $ntap] == 0} {
            set unusable "has [llength $ptap] substrate and [llength $ntap] n-well tap contacts; it needs both"
        }
    }
    if {$unusable ne ""} {
        set results [list [result taps $tap_name fail "$tap_name $unusable"]]
        foreach view $views {
            if {[dict get $view name] eq $tap_name} continue
            lappend results [result taps [dict get $view name] error "no tap cell to judge against: $tap_name $unusable"]
        }
        return $results
    }

    set results [list [result taps $tap_name pass "serves as the tap, with [llength $ptap] substrate and\
        [llength $ntap] n-well tap contacts, at a pitch of $pitch_sites sites"]]
    foreach view $views {
        set cell [dict get $view name]
        if {$cell eq $tap_name} continue
        set misfit [misfit $view]
        if {$misfit ne ""} {
            lappend results [result taps $cell fail $misfit]
            continue
        }

        # Other tap cells are judged by their own contacts
        if {[dict get $view class] eq "tap"} {
            lassign [tap_contacts $view] own_ptap own_ntap
            set text "has [llength $own_ptap] substrate and [llength $own_ntap] n-well tap contacts;\
                the row is judged with $tap_name as its tap"
            set status [expr {[llength $own_ptap] && [llength $own_ntap] ? "pass" : "fail"}]
            lappend results [result taps $cell $status $text]
            continue
        }
        if {[dict get $view dbu] != $dbu} {
            lappend results [result taps $cell error "database unit differs from $tap_name's"]
            continue
        }
        set sites [dict get $view sites]
        set last [expr {$pitch_sites - $sites}]
        if {$last < $tap_sites} {
            lappend results [result taps $cell fail "$sites sites do not fit between taps $pitch_sites sites apart"]
            continue
        }
        lassign [diffusion $view] ndiff pdiff
        set worst {0 "" 0}
        foreach kind {n p} rects [list $ndiff $pdiff] contacts [list $ptap $ntap] {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                for {set at $tap_sites} {$at <= $last} {incr at} {
                    set shift [expr {$at * $site}]
                    set distance [farthest [expr {$x1 + $shift}] [expr {$x2 + $shift}] $y1 $y2 $contacts $pitch]
                    if {$distance > [lindex $worst 0]} {
                        set worst [list $distance $kind $at]
                    }
                }
            }
        }
        lassign $worst distance kind at
        if {$kind eq ""} {
            lappend results [result taps $cell pass "no diffusion"]
            continue
        }
        set rule [expr {$kind eq "n" ? "LU.2" : "LU.3"}]
        set tap_kind [expr {$kind eq "n" ? "substrate" : "n-well"}]
        set um [to_um $dbu $distance]
        set text "at a tap pitch of $pitch_sites sites, the farthest $kind-diffusion is $um um from a\
            $tap_kind tap contact centre, with the cell at site $at ($rule: $reach um)"
        set figures [dict create distance_um $um reach_um $reach pitch_sites $pitch_sites site $at]
        if {$distance * $dbu > $reach + 1e-9} {
            lappend results [result taps $cell fail $text $figures]
        } else {
            lappend results [result taps $cell pass $text $figures]
        }
    }
    return $results
}
