# GDS reader tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tilqa/gds.tcl
source tilqa/geom.tcl
set cases tests/cases/gds

# Run a KLayout script from the cases folder
proc klayout {script args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so KLayout cannot write or read the reference files"
    }
    set output [exec $::env(PYTHON_EXE) [file join $::cases $script] {*}$args 2>@1]
    puts $output
    return $output
}

# Read KLayout's flattening: dbu, top, and per kind and layer a list of entries
proc klayout_view {path} {
    set view [dict create layer {} area {} box {} text {} polygon {} path {}]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set rest [lassign $line kind]
        switch -- $kind {
            dbu - top {
                dict set view $kind [lindex $rest 0]
            }
            layer {
                dict lappend view layer [lindex $rest 0]
            }
            area - box - text - polygon - path {
                set layer [lindex $rest 0]
                dict update view $kind entries {
                    dict lappend entries $layer [lrange $rest 1 end]
                }
            }
        }
    }
    close $channel
    return $view
}

# Layers of a flattened structure
proc flat_layers {flat} {
    lsort -unique [lmap shape [dict get $flat shapes] {lindex $shape 0}]
}

proc sorted {rects} {
    lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 3 $rects]]]
}

# Escape a path for a glob pattern
proc quote {text} {
    return [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text]
}

# Encode a GDSII 8-byte real
proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2**56)}]
    return [binary format W [expr {(($sign | ($exponent + 64)) << 56) | $mantissa}]]
}

# Build records by name, padding strings to an even length
proc record {name {body ""}} {
    set type [lindex [dict keys [dict filter $gds::names value $name]] 0]
    set kinds {HEADER 2 BGNLIB 2 BGNSTR 2 LAYER 2 DATATYPE 2 TEXTTYPE 2 COLROW 2 PATHTYPE 2
        STRANS 1 XY 3 WIDTH 3 BGNEXTN 3 ENDEXTN 3 UNITS 5 MAG 5 ANGLE 5 LIBNAME 6 STRNAME 6
        SNAME 6 STRING 6}
    set kind [expr {[dict exists $kinds $name] ? [dict get $kinds $name] : 0}]
    if {[string length $body] % 2} {
        append body \x00
    }
    return [binary format Scc [expr {4 + [string length $body]}] $type $kind]$body
}

proc int16 {args} {
    binary format S* $args
}

proc int32 {args} {
    binary format I* $args
}

proc library {args} {
    set dates [int16 {*}[lrepeat 12 0]]
    return [record HEADER [int16 600]][record BGNLIB $dates][record LIBNAME tilqa][record UNITS [real8 0.001][real8 1e-9]][join $args ""][record ENDLIB]
}

proc structure {name args} {
    return [record BGNSTR [int16 {*}[lrepeat 12 0]]][record STRNAME $name][join $args ""][record ENDSTR]
}

proc boundary {layer points} {
    return [record BOUNDARY][record LAYER [int16 $layer]][record DATATYPE [int16 20]][record XY [int32 {*}$points]][record ENDEL]
}

# Build a PATH on 67/20 from its records, each given as a name and a body
proc path {args} {
    set records {}
    foreach {name body} $args {
        append records [record $name $body]
    }
    return [record PATH][record LAYER [int16 67]][record DATATYPE [int16 20]]$records[record ENDEL]
}

proc sref {name x y} {
    return [record SREF][record SNAME $name][record XY [int32 $x $y]][record ENDEL]
}

# Write bytes into the scratch folder
proc gds_file {name bytes} {
    set path [file join $::scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

set strip {0 0 170 0 170 1000 0 1000 0 0}
set plain [library [structure top [boundary 67 $strip]]]

# Reference library against KLayout
puts "gds: writing the KLayout files into $scratch"
test gds-klayout-writes {KLayout writes the reference and refused files} -body {
    klayout reference.py [file join $scratch reference.gds]
    klayout reference.py [file join $scratch half.gds] 0.0005
    klayout flatten.py [file join $scratch reference.gds] [file join $scratch reference.txt]
    klayout unread.py $scratch
    lmap name {reference half slanted path magnified angle45 two_tops sized_label slanted_path round_path odd_path} {
        file exists [file join $scratch $name.gds]
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

set referenceView {}
set referenceFlat {}
catch {
    set referenceView [klayout_view [file join $scratch reference.txt]]
    set referenceFlat [gds::load [file join $scratch reference.gds]]
}

test gds-reference-top {the reference's one top structure is found} -body {
    list [dict get $referenceFlat name] [dict get $referenceView top]
} -result {top top}

test gds-reference-layers {the reader and KLayout see the same layers} -body {
    list [flat_layers $referenceFlat] [lsort [dict keys [dict get $referenceView area]]]
} -result {{66/20 67/20 68/20} {66/20 67/20 68/20}}

foreach layer {66/20 67/20 68/20} {
    test gds-reference-area-$layer "flattened $layer covers KLayout's area" -body {
        set ours [gds::rects $referenceFlat $layer]
        set theirs [dict get $referenceView area $layer]
        puts "gds: $layer: [llength $ours] rects read, [llength $theirs] from KLayout"
        geom::same $ours $theirs
    } -result 1
}

test gds-reference-texts {texts of the top and of every placed child match KLayout} -body {
    set ours [lsort [gds::texts $referenceFlat 67/5]]
    set theirs [lsort [dict get $referenceView text 67/5]]
    list [llength $ours] [expr {$ours eq $theirs}] [lsearch -inline $ours {* A}]
} -result {8 1 {-1800 200 A}}

test gds-reference-sref {the turned and mirrored child lands where KLayout puts it} -body {
    geom::clip [gds::rects $referenceFlat 66/20] -5000 4000 -2000 6000
} -result {{-4000 5000 -2800 5300}}

test gds-reference-aref {the 2 x 3 array places six children} -body {
    llength [geom::clip [gds::rects $referenceFlat 66/20] 0 0 10000 10000]
} -result 6

test gds-reference-thin {a rectangle one unit wide is kept} -body {
    lsearch -inline [gds::rects $referenceFlat 67/20] {6000 3000 6001 3800}
} -result {6000 3000 6001 3800}

# Database units
test gds-units-default {KLayout's default unit reads as 0.001 um} -body {
    dict get $referenceFlat dbu
} -result 0.001

test gds-units-half {a 0.0005 um unit reads as 0.0005} -body {
    set flat [gds::load [file join $scratch half.gds]]
    list [dict get $flat dbu] [expr {[dict get $flat dbu] == 0.0005}]
} -result {0.0005 1}

test gds-units-tcl {a UNITS record written here reads back} -body {
    dict get [gds::read [gds_file units $plain]] dbu
} -result 0.001

# Built inv_1 against KLayout
set built [file join $root build gds inv_1.gds]
set builtView {}
set builtFlat {}
if {[file exists $built]} {
    catch {
        klayout flatten.py $built [file join $scratch inv_1.txt]
        set builtView [klayout_view [file join $scratch inv_1.txt]]
        set builtFlat [gds::load $built]
    }
}

test gds-built-exists {build/gds/inv_1.gds is there to read} -body {
    if {![file exists $built]} {
        error "no $built: run make views first"
    }
    list [dict get $builtFlat name] [dict get $builtView top] [dict get $builtFlat dbu]
} -result {inv_1 inv_1 0.001}

test gds-built-layers {inv_1 has the layers KLayout reads} -body {
    set ours [flat_layers $builtFlat]
    set theirs [lsort [dict keys [dict get $builtView area]]]
    puts "gds: inv_1 layers $ours"
    expr {[llength $ours] > 5 && $ours eq $theirs}
} -result 1

test gds-built-counts {inv_1 has KLayout's rectangle count on every all-rectangle layer} -body {
    set counts {}
    dict for {layer boxes} [dict get $builtView box] {
        if {[dict exists $builtView polygon $layer] || [dict exists $builtView path $layer]} {
            continue
        }
        set ours [gds::rects $builtFlat $layer]
        lappend counts $layer [llength $ours] [llength $boxes]
        if {[sorted $ours] ne [sorted $boxes]} {
            error "$layer: rectangles differ from KLayout's"
        }
    }
    puts "gds: inv_1 layer, rects read, rects from KLayout: $counts"
    set same [lmap {layer ours theirs} $counts {expr {$ours == $theirs}}]
    list [expr {[llength $counts] / 3 > 5}] [lsort -unique $same]
} -result {1 1}

test gds-built-rects {a few inv_1 rectangles are exactly KLayout's} -body {
    set picks {}
    foreach layer {67/20 68/20 64/20} {
        set theirs [lindex [sorted [dict get $builtView box $layer]] 0]
        lappend picks [expr {$theirs in [gds::rects $builtFlat $layer]}]
    }
    set picks
} -result {1 1 1}

test gds-built-area {inv_1 covers KLayout's area on every layer} -body {
    set bad {}
    dict for {layer rects} [dict get $builtView area] {
        if {![geom::same [gds::rects $builtFlat $layer] $rects]} {
            lappend bad $layer
        }
    }
    set bad
} -result {}

test gds-built-texts {inv_1 labels match KLayout} -body {
    set ours {}
    set theirs {}
    dict for {layer texts} [dict get $builtView text] {
        lappend theirs {*}[lmap text $texts {list $layer {*}$text}]
    }
    foreach text [dict get $builtFlat texts] {
        lappend ours $text
    }
    list [llength $ours] [expr {[lsort $ours] eq [lsort $theirs]}]
} -result {6 1}

# Polygon splitting
set lShape {-2000 0 -1000 0 -1000 400 -1600 400 -1600 1500 -2000 1500}
set uShape {-3000 2000 -1500 2000 -1500 3500 -1800 3500 -1800 2300 -2700 2300 -2700 3500 -3000 3500}

foreach {name points} [list l $lShape u $uShape strip [lrange $strip 0 end-2]] {
    test gds-split-closing-$name "the $name polygon splits alike with and without its closing point" -body {
        set open [gds::split_polygon test 0 $points]
        set closed [gds::split_polygon test 0 [concat $points [lrange $points 0 1]]]
        list [expr {$open eq $closed}] [llength $open]
    } -result [list 1 [dict get {l 2 u 3 strip 1} $name]]
}

test gds-split-u-area {the U polygon's rectangles cover its own area} -body {
    geom::same [gds::split_polygon test 0 $uShape] \
        {{-3000 2000 -1500 2300} {-3000 2300 -2700 3500} {-1800 2300 -1500 3500}}
} -result 1

test gds-split-thin {a rectangle one unit wide is kept} -body {
    gds::split_polygon test 0 {0 0 1 0 1 500 0 500 0 0}
} -result {{0 0 1 500}}

test gds-split-file-open {a BOUNDARY written without its closing point reads the same} -body {
    set path [gds_file open [library [structure top [boundary 67 [lrange $strip 0 end-2]]]]]
    gds::rects [gds::load $path] 67/20
} -result {{0 0 170 1000}}

test gds-split-file-thin {a one-unit BOUNDARY survives the whole read} -body {
    set path [gds_file thin [library [structure top [boundary 67 {0 0 1 0 1 500 0 500 0 0}]]]]
    gds::rects [gds::load $path] 67/20
} -result {{0 0 1 500}}

# Outline filling by winding
test gds-fill-cancel {a loop wound against the outline opens a hole where the two cancel} -body {
    set loop {0 0 100 0 100 100 0 100 0 50 -50 50 -50 80 20 80 20 50 0 50}
    geom::same [gds::fill $loop] {{0 0 100 50} {-50 50 0 80} {20 50 100 80} {0 80 100 100}}
} -result 1

test gds-fill-figure-eight {both lobes of a figure eight are filled, whichever way each winds} -body {
    geom::same [gds::fill {0 0 10 0 10 20 20 20 20 10 0 10}] {{0 0 10 10} {10 10 20 20}}
} -result 1

test gds-fill-twice {an outline traced twice fills once} -body {
    gds::fill {0 10 110 10 110 -10 0 -10 0 10 110 10 110 -10 0 -10}
} -result {{0 -10 110 10}}

test gds-fill-flat {an outline with no area gives no rectangle} -body {
    gds::fill {0 0 100 0 100 0 0 0}
} -result {}

test gds-fill-slanted {a slanted outline edge is refused} -body {
    gds::fill {0 0 100 0 100 100 0 50}
} -returnCodes error -result {gds: outline edge from (100 100) to (0 50) is not Manhattan}

# Path library against KLayout
puts "gds: writing the KLayout path library into $scratch"
test gds-paths-klayout-writes {KLayout writes the path library and flattens it} -body {
    klayout paths.py [file join $scratch paths.gds]
    klayout flatten.py [file join $scratch paths.gds] [file join $scratch paths.txt]
    file exists [file join $scratch paths.txt]
} -result 1

set pathsView {}
set pathsFlat {}
catch {
    set pathsView [klayout_view [file join $scratch paths.txt]]
    set pathsFlat [gds::load [file join $scratch paths.gds]]
}

test gds-paths-drawn {KLayout sees the paths of the top, the child and the scatter cell} -body {
    lmap layer {67/20 68/20 69/20 70/20 71/20} {llength [dict get $pathsView path $layer]}
} -result {13 24 60 60 1}

test gds-paths-layers {the reader and KLayout find area on the same layers} -body {
    list [flat_layers $pathsFlat] [lsort [dict keys [dict get $pathsView area]]]
} -result {{67/20 68/20 69/20 70/20} {67/20 68/20 69/20 70/20}}

foreach layer {67/20 68/20 69/20 70/20} {
    test gds-paths-area-$layer "paths on $layer cover KLayout's area" -body {
        set ours [gds::rects $pathsFlat $layer]
        set theirs [dict get $pathsView area $layer]
        puts "gds: paths $layer: [llength $ours] rects read, [llength $theirs] from KLayout"
        geom::same $ours $theirs
    } -result 1
}

test gds-paths-flush-bend {a flush L path fills its outer corner square} -body {
    geom::same [geom::clip [gds::rects $pathsFlat 67/20] -500 -500 1500 1500] \
        {{0 -85 1085 85} {915 85 1085 800}}
} -result 1

test gds-paths-short-leg {a first leg shorter than half the width leaves KLayout's notch open} -body {
    list [geom::clip [gds::rects $pathsFlat 67/20] 1940 3900 2000 4100] \
        [geom::clip [dict get $pathsView area 67/20] 1940 3900 2000 4100]
} -result {{} {}}

test gds-paths-negative-extensions {extensions of -50 and -120 shorten both ends} -body {
    geom::same [geom::clip [gds::rects $pathsFlat 67/20] 1500 1500 3500 3500] \
        {{2050 1900 2900 2100} {2700 2100 2900 2580}}
} -result 1

test gds-paths-zero-width {a zero-width path gives no area, and KLayout gives none} -body {
    list [gds::rects $pathsFlat 71/20] [expr {"71/20" in [dict get $pathsView layer]}] \
        [dict exists $pathsView area 71/20]
} -result {{} 1 0}

# Kit cell with paths against KLayout
set kitGds [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
    sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set kitCell sky130_fd_sc_hd__ha_1
set kitView {}
set kitFlat {}
if {[file exists $kitGds]} {
    puts "gds: reading $kitCell from the kit's hd library"
    catch {
        klayout flatten.py $kitGds [file join $scratch kit.txt] $kitCell
        set kitView [klayout_view [file join $scratch kit.txt]]
        set kitFlat [gds::load $kitGds $kitCell]
    }
}

test gds-kit-exists {the kit's hd library is there to read} -body {
    if {![file exists $kitGds]} {
        error "no $kitGds: PDK_ROOT must hold sky130A"
    }
    list [dict get $kitFlat name] [dict get $kitView top]
} -result [list $kitCell $kitCell]

test gds-kit-paths {KLayout finds the cell's three paths, one of them bent twice} -body {
    lsort [concat {*}[lmap {layer entries} [dict get $kitView path] {
        lmap entry $entries {list $layer {*}$entry}
    }]]
} -result {{67/20 4 170} {68/20 2 480} {68/20 2 480}}

test gds-kit-layers {the reader and KLayout find area on the same layers} -body {
    set ours [flat_layers $kitFlat]
    expr {[llength $ours] > 10 && $ours eq [lsort [dict keys [dict get $kitView area]]]}
} -result 1

test gds-kit-area {the cell covers KLayout's area on every layer} -body {
    set bad {}
    dict for {layer rects} [dict get $kitView area] {
        if {![geom::same [gds::rects $kitFlat $layer] $rects]} {
            lappend bad $layer
        }
    }
    set bad
} -result {}

test gds-kit-texts {the cell's labels match KLayout} -body {
    set theirs {}
    dict for {layer texts} [dict get $kitView text] {
        lappend theirs {*}[lmap text $texts {list $layer {*}$text}]
    }
    set ours [dict get $kitFlat texts]
    list [expr {[llength $ours] > 0}] [expr {[lsort $ours] eq [lsort $theirs]}]
} -result {1 1}

# Files the reader must pass
test gds-pass-padding {zero padding after ENDLIB is read} -body {
    set bytes $plain[string repeat \x00 [expr {2048 - [string length $plain]}]]
    gds::rects [gds::load [gds_file padded $bytes]] 67/20
} -result {{0 0 170 1000}}

test gds-pass-sized-label {a label with a size (MAG on the TEXT) is read} -body {
    gds::texts [gds::load [file join $scratch sized_label.gds]] 67/5
} -result {{85 500 A}}

test gds-pass-path {KLayout's straight 170-unit path reads as its rectangle} -body {
    gds::rects [gds::load [file join $scratch path.gds]] 67/20
} -result {{0 -85 2000 85}}

set wirePoints [int32 0 0 1000 0]
set passPaths [list \
    path_negative [path PATHTYPE [int16 0] WIDTH [int32 -170] XY $wirePoints] {{0 -85 1000 85}} \
    path_no_width [path XY $wirePoints] {} \
    path_begin_only [path PATHTYPE [int16 4] WIDTH [int32 100] BGNEXTN [int32 40] XY $wirePoints] \
        {{-40 -50 1000 50}} \
]
foreach {name bytes expected} $passPaths {
    test gds-pass-$name "$name reads as KLayout reads it" -body {
        set file [gds_file $name [library [structure top $bytes]]]
        klayout flatten.py $file [file join $scratch $name.txt]
        set view [klayout_view [file join $scratch $name.txt]]
        set theirs [expr {[dict exists $view area 67/20] ? [dict get $view area 67/20] : {}}]
        set ours [gds::rects [gds::load $file] 67/20]
        list $ours [geom::same $ours $theirs]
    } -result [list $expected 1]
}

test gds-pass-named-top {naming one of two tops reads it} -body {
    gds::rects [gds::load [file join $scratch two_tops.gds] right] 67/20
} -result {{200 0 300 100}}

# Files the reader must refuse
set dates [int16 {*}[lrepeat 12 0]]
set failures [list \
    empty "" "no ENDLIB record (at byte 0)" \
    cut [string range $plain 0 end-20] "record of length 44 runs past the end of the file (at byte *)" \
    header [string range $plain 0 end-2] "record header cut short (at byte *)" \
    unknown [library [structure top [boundary 67 $strip] [binary format Scc 4 99 0]]] \
        "unknown record type 99 (at byte *)" \
    no_endlib [string range $plain 0 end-4] "no ENDLIB record (at byte [expr {[string length $plain] - 4}])" \
    after_endlib $plain[record STRNAME extra] "data after ENDLIB (at byte [string length $plain])" \
    ghost [library [structure top [boundary 67 $strip] [sref ghost 0 0]]] \
        "top refers to ghost, which the file does not define" \
    no_layer [library [structure top [record BOUNDARY][record DATATYPE [int16 20]][record XY [int32 {*}$strip]][record ENDEL]]] \
        "BOUNDARY element has no layer (at byte *)" \
    stray_endel [library [structure top [record LAYER [int16 67]][record ENDEL]]] \
        "ENDEL without an element (at byte *)" \
    no_endel [library [structure top [string range [boundary 67 $strip] 0 end-4]]] \
        "ENDSTR inside an element (at byte *)" \
    two_elements [library [structure top [string range [boundary 67 $strip] 0 end-4] [boundary 68 $strip]]] \
        "BOUNDARY inside another element (at byte *)" \
    no_endstr [string range $plain 0 end-8][record ENDLIB] "ENDLIB inside structure top (at byte *)" \
    path_no_xy [library [structure top [path PATHTYPE [int16 0] WIDTH [int32 170]]]] \
        "PATH on 67/20 in top has no XY (at byte *)" \
    path_one_point [library [structure top [path WIDTH [int32 170] XY [int32 0 0]]]] \
        "PATH on 67/20 in top has too few points (2 coordinates) (at byte *)" \
    path_one_place [library [structure top [path WIDTH [int32 170] XY [int32 5 5 5 5]]]] \
        "PATH on 67/20 in top has every point at (5 5) (at byte *)" \
    path_short_width [library [structure top [path WIDTH [int16 170] XY [int32 0 0 1000 0]]]] \
        "WIDTH record of 2 bytes, not 4 (at byte *)" \
    path_cut_xy [library [structure top [path WIDTH [int32 170] XY [int32 0 0 1000]]]] \
        "XY record of 12 bytes, not whole points (at byte *)" \
    path_two_xy [library [structure top [path WIDTH [int32 170] XY [int32 0 0 1000 0] XY [int32 1000 0 1000 500]]]] \
        "second XY record in one element (at byte *)" \
    path_no_layer [library [structure top [record PATH][record WIDTH [int32 170]][record XY [int32 0 0 1000 0]][record ENDEL]]] \
        "PATH element in top has no layer or datatype (at byte *)" \
    path_type3 [library [structure top [path PATHTYPE [int16 3] WIDTH [int32 170] XY [int32 0 0 1000 0]]]] \
        "PATH on 67/20 in top has PATHTYPE 3, which GDSII does not define (at byte *)" \
    path_flush_extension [library [structure top [path PATHTYPE [int16 0] WIDTH [int32 170] BGNEXTN [int32 30] XY [int32 0 0 1000 0]]]] \
        "PATH on 67/20 in top carries BGNEXTN with PATHTYPE 0, and only PATHTYPE 4 may (at byte *)" \
    path_untyped_extension [library [structure top [path WIDTH [int32 170] ENDEXTN [int32 30] XY [int32 0 0 1000 0]]]] \
        "PATH on 67/20 in top carries ENDEXTN with PATHTYPE 0, and only PATHTYPE 4 may (at byte *)" \
    path_negative_half [library [structure top [path PATHTYPE [int16 2] WIDTH [int32 -170] XY [int32 0 0 1000 0]]]] \
        "PATH on 67/20 in top has PATHTYPE 2 with negative width -170 (at byte *)" \
]
foreach {name bytes message} $failures {
    test gds-fail-$name "$name is refused" -body {
        set path [gds_file $name $bytes]
        gds::load $path
    } -returnCodes error -match glob -result "gds: [quote [file join $scratch $name.gds]]: $message"
}

set refused {
    slanted "polygon edge from (0 800) to (1000 500) is not Manhattan (at byte *)"
    slanted_path "PATH on 67/20 in top has a segment from (1000 0) to (1500 500) that is not Manhattan (at byte *)"
    round_path "PATH on 67/20 in top has round ends (PATHTYPE 1), which are not read (at byte *)"
    odd_path "PATH on 67/20 in top has odd width 171, so its outline falls between database units (at byte *)"
    magnified "magnification 2.0 is not read (at byte *)"
    angle45 "reference turned by 45.0 degrees (at byte *)"
    two_tops "2 top structures (*), name the one to read"
}
foreach {name message} $refused {
    test gds-fail-$name "KLayout's $name file is refused" -body {
        gds::load [file join $scratch $name.gds]
    } -returnCodes error -match glob -result "gds: [quote [file join $scratch $name.gds]]: $message"
}

test gds-fail-missing {a missing file is refused} -body {
    gds::load [file join $scratch nothing.gds]
} -returnCodes error -result "gds: missing file [file join $scratch nothing.gds]"

test gds-fail-two-tops-names {the two-top message names both structures} -body {
    catch {gds::load [file join $scratch two_tops.gds]} message
    list [string match "*left*" $message] [string match "*right*" $message]
} -result {1 1}

cd $root
file delete -force {*}[glob -nocomplain -directory $scratch *]
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
