# GDSII reader

namespace eval gds {
    # Record types and their names
    variable names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION
        25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS 33 PATHTYPE
        34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 42 NODETYPE 43 PROPATTR 44 PROPVALUE
        45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN 54 FORMAT 55 MASK 56 ENDMASKS
        59 LIBDIRSIZE 60 SRFNAME 61 LIBSECUR
    }

    # Records that carry nothing a check needs
    variable ignored {
        HEADER BGNLIB LIBNAME BGNSTR REFLIBS FONTS GENERATIONS ATTRTABLE ELFLAGS PLEX
        PROPATTR PROPVALUE PRESENTATION FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR
    }
}

proc gds::fail {path offset message} {
    error "gds: $path: $message (at byte $offset)"
}

# Decode an 8-byte GDSII real (excess-64, base 16)
proc gds::real8 {bytes} {
    if {[string length $bytes] != 8} {
        error "gds: real of [string length $bytes] bytes"
    }
    binary scan $bytes Wu word
    set first [expr {$word >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($word & 0x00ffffffffffffff) / double(2**56)}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Read every structure of a file into a dictionary
#
# The result holds dbu (the database unit in um) and cells, which maps each
# structure name to its shapes, texts and references, all in database units.
proc gds::read {path} {
    variable names
    variable ignored
    if {![file isfile $path]} {
        error "gds: missing file $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set cells [dict create]
    set dbu ""
    set cell ""
    set element ""
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            fail $path $offset "record header cut short"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $offset + $length > $size} {
            fail $path $offset "record of length $length runs past the end of the file"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set at $offset
        incr offset $length
        if {![dict exists $names $type]} {
            fail $path $at "unknown record type $type"
        }
        set name [dict get $names $type]
        if {$name in $ignored} {
            continue
        }
        switch -- $name {
            UNITS {
                set dbu [expr {[real8 [string range $body 8 15]] * 1e6}]
                if {$dbu <= 0} {
                    fail $path $at "database unit $dbu is not positive"
                }
            }
            ENDLIB {
                if {$cell ne ""} {
                    fail $path $at "ENDLIB inside structure $cell"
                }
                set ended 1

                # Tape padding after ENDLIB is zero bytes
                if {[string trim [string range $data $offset end] \x00] ne ""} {
                    fail $path $offset "data after ENDLIB"
                }
                break
            }
            STRNAME {
                set cell [string trimright $body \x00]
                if {[dict exists $cells $cell]} {
                    fail $path $at "structure $cell defined twice"
                }
                dict set cells $cell [dict create shapes {} texts {} refs {}]
            }
            ENDSTR {
                if {$cell eq ""} {
                    fail $path $at "ENDSTR outside a structure"
                }
                if {$element ne ""} {
                    fail $path $at "ENDSTR inside an element"
                }
                set cell ""
            }
            BOUNDARY - BOX - TEXT - SREF - AREF - PATH - NODE {
                if {$cell eq ""} {
                    fail $path $at "$name outside a structure"
                }
                if {$element ne ""} {
                    fail $path $at "$name inside another element"
                }
                if {$name eq "NODE"} {
                    fail $path $at "$name elements are not read"
                }
                set element [dict create kind $name]
            }
            LAYER - DATATYPE - TEXTTYPE - BOXTYPE {
                binary scan $body S value
                dict set element [string tolower $name] $value
            }
            PATHTYPE {
                if {[string length $body] != 2} {
                    fail $path $at "$name record of [string length $body] bytes, not 2"
                }
                binary scan $body S value
                dict set element [string tolower $name] $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                if {[string length $body] != 4} {
                    fail $path $at "$name record of [string length $body] bytes, not 4"
                }
                binary scan $body I value
                dict set element [string tolower $name] $value
            }
            XY {
                if {[string length $body] % 8} {
                    fail $path $at "XY record of [string length $body] bytes, not whole points"
                }
                if {[dict exists $element xy]} {
                    fail $path $at "second XY record in one element"
                }
                set count [expr {[string length $body] / 4}]
                binary scan $body I$count numbers
                dict set element xy $numbers
            }
            SNAME - STRING {
                dict set element [string tolower $name] [string trimright $body \x00]
            }
            STRANS {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
                if {$flags & 0x0006} {
                    fail $path $at "absolute magnification or angle is not read"
                }
            }
            MAG {
                # A label's magnification is only its drawn size, so pass it
                if {[dict exists $element kind] && [dict get $element kind] eq "TEXT"} {
                    continue
                }
                if {abs([real8 $body] - 1.0) > 1e-9} {
                    fail $path $at "magnification [real8 $body] is not read"
                }
            }
            ANGLE {
                dict set element angle [real8 $body]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            ENDEL {
                if {![dict exists $element kind]} {
                    fail $path $at "ENDEL without an element"
                }
                set entry [element $path $at $cell $element]
                dict with cells $cell {
                    switch -- [dict get $element kind] {
                        BOUNDARY - BOX - PATH { lappend shapes {*}$entry }
                        TEXT { lappend texts $entry }
                        default { lappend refs $entry }
                    }
                }
                set element ""
            }
        }
    }
    if {!$ended} {
        fail $path $offset "no ENDLIB record"
    }
    if {$dbu eq ""} {
        fail $path 0 "no UNITS record"
    }
    if {[dict size $cells] == 0} {
        fail $path 0 "no structure"
    }
    return [dict create path $path dbu $dbu cells $cells]
}

# Turn one finished element into shapes, a text or a reference
proc gds::element {path at cell element} {
    set kind [dict get $element kind]
    if {$kind eq "PATH"} {
        return [path_shapes $path $at $cell $element]
    }
    if {![dict exists $element xy]} {
        fail $path $at "$kind element has no XY"
    }
    set xy [dict get $element xy]
    switch -- $kind {
        BOUNDARY - BOX {
            if {![dict exists $element layer]} {
                fail $path $at "$kind element has no layer"
            }
            set purpose [expr {[dict exists $element datatype] ? [dict get $element datatype] :
                               [dict exists $element boxtype] ? [dict get $element boxtype] : ""}]
            if {$purpose eq ""} {
                fail $path $at "$kind element has no datatype"
            }
            set layer [dict get $element layer]/$purpose
            set shapes {}
            foreach rect [split_polygon $path $at $xy] {
                lappend shapes [list $layer {*}$rect]
            }
            return $shapes
        }
        TEXT {
            if {![dict exists $element string] || ![dict exists $element layer]} {
                fail $path $at "TEXT element without its string or layer"
            }
            set purpose [expr {[dict exists $element texttype] ? [dict get $element texttype] : 0}]
            lassign $xy x y
            return [list [dict get $element layer]/$purpose $x $y [dict get $element string]]
        }
        SREF - AREF {
            if {![dict exists $element sname]} {
                fail $path $at "$kind element names no structure"
            }
            set angle [expr {[dict exists $element angle] ? [dict get $element angle] : 0.0}]
            set quarter [expr {round($angle / 90.0)}]
            if {abs($angle - 90.0 * $quarter) > 1e-9} {
                fail $path $at "reference turned by $angle degrees"
            }
            set reflect [expr {[dict exists $element reflect] ? [dict get $element reflect] : 0}]
            set transform [list [expr {$quarter % 4}] $reflect]
            if {$kind eq "SREF"} {
                if {[llength $xy] != 2} {
                    fail $path $at "SREF with [llength $xy] coordinates"
                }
                return [list [dict get $element sname] $transform {*}$xy]
            }
            if {![dict exists $element colrow] || [llength $xy] != 6} {
                fail $path $at "AREF without its columns, rows or three points"
            }
            lassign [dict get $element colrow] columns rows
            lassign $xy x0 y0 xc yc xr yr
            if {$columns < 1 || $rows < 1} {
                fail $path $at "AREF of $columns by $rows"
            }
            set places {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    set dx [expr {$x0 + ($xc - $x0) * $column / $columns + ($xr - $x0) * $row / $rows}]
                    set dy [expr {$y0 + ($yc - $y0) * $column / $columns + ($yr - $y0) * $row / $rows}]
                    lappend places $dx $dy
                }
            }
            return [list [dict get $element sname] $transform {*}$places]
        }
    }
}

# Turn a PATH element into rectangles
#
# The outline follows KLayout's. Each side is offset by half the width, the
# offsets meet at every turn, and a leg that doubles back is capped half a
# width past its vertex. The outline can cross itself, so it is filled by the
# non-zero winding rule, as KLayout merges it.
proc gds::path_shapes {path at cell element} {
    if {![dict exists $element layer] || ![dict exists $element datatype]} {
        fail $path $at "PATH element in $cell has no layer or datatype"
    }
    set layer [dict get $element layer]/[dict get $element datatype]
    set where "PATH on $layer in $cell"
    if {![dict exists $element xy]} {
        fail $path $at "$where has no XY"
    }
    set xy [dict get $element xy]
    if {[llength $xy] < 4} {
        fail $path $at "$where has too few points ([llength $xy] coordinates)"
    }

    # Check the path type and its extensions
    set type [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
    if {$type == 1} {
        fail $path $at "$where has round ends (PATHTYPE 1), which are not read"
    }
    if {$type ni {0 2 4}} {
        fail $path $at "$where has PATHTYPE $type, which GDSII does not define"
    }
    foreach name {bgnextn endextn} {
        if {$type != 4 && [dict exists $element $name]} {
            fail $path $at "$where carries [string toupper $name] with PATHTYPE $type, and only PATHTYPE 4 may"
        }
    }

    # Check the width
    set width [expr {[dict exists $element width] ? [dict get $element width] : 0}]
    if {$width < 0 && $type == 2} {
        # Refuse it, because KLayout shortens such a path by half its width at
        # each end, against the format
        fail $path $at "$where has PATHTYPE 2 with negative width $width"
    }
    set width [expr {abs($width)}]
    if {$width % 2} {
        fail $path $at "$where has odd width $width, so its outline falls between database units"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 { lassign {0 0} begin end }
        2 { lassign [list $half $half] begin end }
        4 {
            set begin [expr {[dict exists $element bgnextn] ? [dict get $element bgnextn] : 0}]
            set end [expr {[dict exists $element endextn] ? [dict get $element endextn] : 0}]
        }
    }

    # Check the spine
    set points [path_points $xy]
    if {[llength $points] < 4} {
        fail $path $at "$where has every point at ([lrange $points 0 1])"
    }
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            fail $path $at "$where has a segment from ($x1 $y1) to ($x2 $y2) that is not Manhattan"
        }
    }

    # Fill the outline
    set reversed {}
    foreach {y x} [lreverse $points] {
        lappend reversed $x $y
    }
    set outline [concat [path_side $points $begin $end $half] [path_side $reversed $end $begin $half]]
    set shapes {}
    foreach rect [fill $outline] {
        lappend shapes [list $layer {*}$rect]
    }
    return $shapes
}

# Spine of a path without repeated points or points on a straight run
proc gds::path_points {xy} {
    set points {}
    foreach {x y} $xy {
        if {[llength $points] && [lindex $points end-1] == $x && [lindex $points end] == $y} {
            continue
        }
        lappend points $x $y
    }
    if {[llength $points] < 6} {
        return $points
    }
    set kept [lrange $points 0 1]
    foreach {x y} [lrange $points 2 end-2] {nx ny} [lrange $points 4 end] {
        lassign [lrange $kept end-1 end] px py
        set straight [expr {($nx - $px) * ($y - $py) == ($ny - $py) * ($x - $px)}]
        set between [expr {min($px, $nx) <= $x && $x <= max($px, $nx) &&
                           min($py, $ny) <= $y && $y <= max($py, $ny)}]
        if {!($straight && $between)} {
            lappend kept $x $y
        }
    }
    return [concat $kept [lrange $points end-1 end]]
}

# Left side of a Manhattan spine, offset by half the width
proc gds::path_side {points begin end half} {
    set count [expr {[llength $points] / 2}]
    set side {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set dx [expr {($x2 > $x1) - ($x2 < $x1)}]
        set dy [expr {($y2 > $y1) - ($y2 < $y1)}]
        set nx [expr {-$dy * $half}]
        set ny [expr {$dx * $half}]
        if {$i == 0} {
            lappend side [expr {$x1 - $dx * $begin + $nx}] [expr {$y1 - $dy * $begin + $ny}]
        }
        if {$i == $count - 2} {
            lappend side [expr {$x2 + $dx * $end + $nx}] [expr {$y2 + $dy * $end + $ny}]
            break
        }
        lassign [lrange $points [expr {2 * $i + 4}] [expr {2 * $i + 5}]] x3 y3
        set ex [expr {($x3 > $x2) - ($x3 < $x2)}]
        set ey [expr {($y3 > $y2) - ($y3 < $y2)}]
        if {$dx * $ey != $dy * $ex} {
            lappend side [expr {$x2 + $nx - $ey * $half}] [expr {$y2 + $ny + $ex * $half}]
        } else {
            lappend side [expr {$x2 + $nx + $dx * $half}] [expr {$y2 + $ny + $dy * $half}] \
                [expr {$x2 - $nx + $dx * $half}] [expr {$y2 - $ny + $dy * $half}]
        }
    }
    return $side
}

# Rectangles inside a closed Manhattan outline by the non-zero winding rule
proc gds::fill {xy} {
    set count [expr {[llength $xy] / 2}]
    set edges {}
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 1}]] x1 y1
        set next [expr {($i + 1) % $count}]
        lassign [lrange $xy [expr {2 * $next}] [expr {2 * $next + 1}]] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "gds: outline edge from ($x1 $y1) to ($x2 $y2) is not Manhattan"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] [expr {$y2 > $y1 ? 1 : -1}]]
        }
        lappend levels $y1
    }
    set levels [lsort -integer -unique $levels]

    # Sweep each slab, summing the windings that meet at one x
    set rects {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set sums [dict create]
        foreach edge $edges {
            lassign $edge x low high sign
            if {$low <= $bottom && $high >= $top} {
                dict incr sums $x $sign
            }
        }
        set winding 0
        foreach x [lsort -integer [dict keys $sums]] {
            set next [expr {$winding + [dict get $sums $x]}]
            if {$winding == 0 && $next != 0} {
                set left $x
            } elseif {$winding != 0 && $next == 0} {
                lappend rects [list $left $bottom $x $top]
            }
            set winding $next
        }
    }
    return [merge_slabs $rects]
}

# Split a closed Manhattan polygon into rectangles, slab by slab
proc gds::split_polygon {path at xy} {
    set count [expr {[llength $xy] / 2}]
    if {[llength $xy] % 2 || $count < 4} {
        fail $path $at "polygon with [llength $xy] coordinates"
    }

    # Drop the closing point, which repeats the first
    if {[lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        set xy [lrange $xy 0 end-2]
        incr count -1
    }
    if {$count < 4} {
        fail $path $at "polygon with $count corners"
    }

    # Collect the vertical edges and refuse any slanted one
    set edges {}
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set next [expr {($i + 1) % $count}]
        set x2 [lindex $xy [expr {2 * $next}]]
        set y2 [lindex $xy [expr {2 * $next + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            fail $path $at "polygon edge from ($x1 $y1) to ($x2 $y2) is not Manhattan"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend levels $y1
    }
    set levels [lsort -integer -unique $levels]

    # Fill each slab between the even-odd crossings
    set rects {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        if {[llength $crossings] % 2} {
            fail $path $at "polygon is not closed between y $bottom and $top"
        }
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    if {[llength $rects] == 0} {
        fail $path $at "polygon has no area"
    }
    return [merge_slabs $rects]
}

# Join rectangles that stack with equal x ranges
proc gds::merge_slabs {rects} {
    set merged {}
    foreach rect [lsort -index 1 -integer [lsort -index 0 -integer $rects]] {
        lassign $rect x1 y1 x2 y2
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] mx1 my1 mx2 my2
            if {$mx1 == $x1 && $mx2 == $x2 && $my2 == $y1} {
                lset merged $i [list $mx1 $my1 $mx2 $y2]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend merged $rect
        }
    }
    return $merged
}

# Names of the structures that no other structure references
proc gds::tops {library} {
    set cells [dict get $library cells]
    set used {}
    dict for {name cell} $cells {
        foreach ref [dict get $cell refs] {
            lappend used [lindex $ref 0]
        }
    }
    set result {}
    foreach name [dict keys $cells] {
        if {$name ni $used} {
            lappend result $name
        }
    }
    return $result
}

# Apply a quarter turn and reflection about x, then move
proc gds::place {transform dx dy x y} {
    lassign $transform quarter reflect
    if {$reflect} {
        set y [expr {-$y}]
    }
    switch -- $quarter {
        0 { set point [list $x $y] }
        1 { set point [list [expr {-$y}] $x] }
        2 { set point [list [expr {-$x}] [expr {-$y}]] }
        3 { set point [list $y [expr {-$x}]] }
    }
    return [list [expr {[lindex $point 0] + $dx}] [expr {[lindex $point 1] + $dy}]]
}

# Shapes and texts of a structure with its references resolved
#
# Returns a dictionary with shapes {layer x1 y1 x2 y2} and texts
# {layer x y string}, all in the structure's own database units.
proc gds::flatten {library name {depth 0}} {
    set cells [dict get $library cells]
    if {![dict exists $cells $name]} {
        error "gds: [dict get $library path]: no structure $name"
    }
    if {$depth > 64} {
        error "gds: [dict get $library path]: references nest deeper than 64 levels at $name"
    }
    set cell [dict get $cells $name]
    set shapes [dict get $cell shapes]
    set texts [dict get $cell texts]
    foreach ref [dict get $cell refs] {
        set places [lassign $ref child transform]
        if {![dict exists $cells $child]} {
            error "gds: [dict get $library path]: $name refers to $child, which the file does not define"
        }
        set inner [flatten $library $child [expr {$depth + 1}]]
        foreach {dx dy} $places {
            foreach shape [dict get $inner shapes] {
                lassign $shape layer x1 y1 x2 y2
                lassign [place $transform $dx $dy $x1 $y1] ax ay
                lassign [place $transform $dx $dy $x2 $y2] bx by
                lappend shapes [list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                    [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
            }
            foreach text [dict get $inner texts] {
                lassign $text layer x y string
                lassign [place $transform $dx $dy $x $y] tx ty
                lappend texts [list $layer $tx $ty $string]
            }
        }
    }
    return [dict create shapes $shapes texts $texts]
}

# Read a file and flatten its one top structure
proc gds::load {path {name ""}} {
    set library [read $path]
    if {$name eq ""} {
        set tops [tops $library]
        if {[llength $tops] != 1} {
            error "gds: $path: [llength $tops] top structures ([join $tops {, }]), name the one to read"
        }
        set name [lindex $tops 0]
    }
    set flat [flatten $library $name]
    dict set flat name $name
    dict set flat dbu [dict get $library dbu]
    dict set flat path $path
    return $flat
}

# Rectangles on one layer/datatype, in database units
proc gds::rects {flat layer} {
    set result {}
    foreach shape [dict get $flat shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend result [lrange $shape 1 4]
        }
    }
    return $result
}

# Texts on one layer/datatype: {x y string}
proc gds::texts {flat layer} {
    set result {}
    foreach text [dict get $flat texts] {
        if {[lindex $text 0] eq $layer} {
            lappend result [lrange $text 1 3]
        }
    }
    return $result
}
