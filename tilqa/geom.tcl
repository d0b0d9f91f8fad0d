# Rectangle geometry in database units

namespace eval geom {}

# Part of a rectangle list inside a window
proc geom::clip {rects x1 y1 x2 y2} {
    set result {}
    foreach rect $rects {
        lassign $rect a b c d
        set left [expr {max($a, $x1)}]
        set bottom [expr {max($b, $y1)}]
        set right [expr {min($c, $x2)}]
        set top [expr {min($d, $y2)}]
        if {$right > $left && $top > $bottom} {
            lappend result [list $left $bottom $right $top]
        }
    }
    return $result
}

# Pieces of one rectangle left after cutting another out of it
proc geom::cut {rect hole} {
    lassign $rect x1 y1 x2 y2
    lassign $hole hx1 hy1 hx2 hy2
    if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
        return [list $rect]
    }
    set pieces {}
    if {$hy1 > $y1} {
        lappend pieces [list $x1 $y1 $x2 $hy1]
    }
    if {$hy2 < $y2} {
        lappend pieces [list $x1 $hy2 $x2 $y2]
    }
    set low [expr {max($y1, $hy1)}]
    set high [expr {min($y2, $hy2)}]
    if {$hx1 > $x1} {
        lappend pieces [list $x1 $low $hx1 $high]
    }
    if {$hx2 < $x2} {
        lappend pieces [list $hx2 $low $x2 $high]
    }
    return $pieces
}

# Area of the first list not covered by the second, as rectangles
proc geom::subtract {rects holes} {
    foreach hole $holes {
        set next {}
        foreach rect $rects {
            lappend next {*}[cut $rect $hole]
        }
        set rects $next
    }
    return $rects
}

# Whether two rectangle lists cover exactly the same area
proc geom::same {first second} {
    expr {[llength [subtract $first $second]] == 0 && [llength [subtract $second $first]] == 0}
}

# Whether two rectangles overlap or share part of an edge
proc geom::touch {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    set dx [expr {min($c1, $c2) - max($a1, $a2)}]
    set dy [expr {min($d1, $d2) - max($b1, $b2)}]
    expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}
}

# Whether two rectangles share area
proc geom::overlap {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    expr {min($c1, $c2) > max($a1, $a2) && min($d1, $d2) > max($b1, $b2)}
}

# Whether a point lies in a rectangle, edges included
proc geom::inside {rect x y} {
    lassign $rect x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

# Rectangle centred on a point, on the grid
#
# A side of an odd number of grid steps cannot be centred, so the rectangle
# is placed half a step towards the right or the top.
proc geom::centred {x y width height grid} {
    set x1 [expr {$x - $grid * ($width / 2 / $grid)}]
    set y1 [expr {$y - $grid * ($height / 2 / $grid)}]
    return [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $height}]]
}

proc geom::grow {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Whether a rectangle list encloses a contact by a surround on every side
# and an extension on two opposite sides
proc geom::encloses {rects contact surround extension} {
    set long [expr {max($surround, $extension)}]
    foreach {dx dy} [list $long $surround $surround $long] {
        if {[llength [subtract [list [grow $contact $dx $dy]] $rects]] == 0} {
            return 1
        }
    }
    return 0
}

# Extent of a rectangle list: x1 y1 x2 y2, or empty for no rectangle
proc geom::bounds {rects} {
    if {[llength $rects] == 0} {
        return {}
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Group items into connected sets, given a test of whether two connect
#
# Returns a list of index lists, one for each connected set.
proc geom::groups {count connected} {
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[{*}$connected $i $j]} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set sets [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend sets [root parent $i] $i
    }
    return [dict values $sets]
}

proc geom::root {name i} {
    upvar 1 $name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}
