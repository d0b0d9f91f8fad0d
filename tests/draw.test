# Layout script tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Build one cell from a folder and return exit code and error lines
#
# A list of NAME=VALUE words runs Magic in only that environment, with PATH
# and PDK_ROOT, for faults that depend on the environment.
proc build {folder cell {environment {}}} {
    global env magicrc scratch
    set env(TILQA_CELL) $cell
    set env(TILQA_CELLS) $folder
    set env(TILQA_BUILD) [file join $scratch build]
    set prefix {}
    if {[llength $environment]} {
        set prefix [list env -i PATH=$env(PATH) PDK_ROOT=$env(PDK_ROOT) TILQA_CELL=$cell \
            TILQA_CELLS=$folder TILQA_BUILD=$env(TILQA_BUILD) {*}$environment]
    }
    set code [catch {
        exec {*}$prefix magic -dnull -noconsole -rcfile $magicrc draw/build.tcl </dev/null 2>@1
    } output]
    unset env(TILQA_CELLS) env(TILQA_BUILD)
    set errors [lsearch -all -inline [split $output \n] ERROR:*]
    return [list $code $errors]
}

# Read each li1 label of a GDS and the pin box under it, in um
source tilqa/template.tcl
template::load
source tilqa/gds.tcl
source tilqa/geom.tcl

proc labels {gds} {
    puts "reading labels of [file tail $gds]"
    set flat [gds::load $gds]
    set dbu [dict get $flat dbu]
    set boxes [gds::rects $flat [techdata::get gds.li1.pin]]
    set lines {}
    foreach label [gds::texts $flat [techdata::get gds.li1.label]] {
        lassign $label x y text
        set found [lmap box $boxes {expr {[geom::inside $box $x $y] ? [list $box] : [continue]}}]
        if {[llength $found] != 1} {
            error "label $text lies in [llength $found] pin boxes"
        }
        set values [list $x $y {*}[lindex $found 0 0]]
        lappend lines "$text [join [lmap value $values {format %g [expr {round($value * $dbu * 1000) / 1000.0}]}]]"
    }
    return [lsort $lines]
}

test draw-inv {a finished cell builds} -body {
    lassign [build cells inv_1] code errors
    list $code $errors [file exists [file join $scratch build gds inv_1.gds]]
} -result {0 {} 1}

test draw-bad-layer {an unknown layer stops the script with its name} -body {
    build tests/cases/draw bad_layer
} -match glob -result {1 {{ERROR: tests/cases/draw/bad_layer/bad_layer.tcl: draw: bad_layer.tcl: unknown layer 'met9'*}}}

test draw-bad-value {a missing template value stops the script with its name} -body {
    build tests/cases/draw bad_value
} -result {1 {{ERROR: tests/cases/draw/bad_value/bad_value.tcl: draw: bad_value.tcl: template: no value 'pin.spacing' in the tilqa12t template}}}

test draw-off-grid {a coordinate between grid points stops the script} -body {
    build tests/cases/draw off_grid
} -result {1 {{ERROR: tests/cases/draw/off_grid/off_grid.tcl: draw: off_grid.tcl: coordinate 0.3125 um is off the 0.005 um grid}}}

test draw-contact-fits {a span of exactly one contact takes one} -body {
    build tests/cases/draw contact_fits
} -result {0 {}}

test draw-contact-short {a span one grid step short of a contact stops the script} -body {
    build tests/cases/draw contact_short
} -result {1 {{ERROR: tests/cases/draw/contact_short/contact_short.tcl: draw: contact_short.tcl: no room for a contact between y 0.50 and 0.665}}}

test draw-bad-class {an unknown cell class stops the script} -body {
    build tests/cases/draw bad_class
} -result {1 {{ERROR: tests/cases/draw/bad_class/bad_class.tcl: draw: bad_class.tcl: unknown cell class 'sram'}}}

test draw-bad-direction {a pin of no known direction stops the script} -body {
    build tests/cases/draw bad_direction
} -result {1 {{ERROR: tests/cases/draw/bad_direction/bad_direction.tcl: draw: bad_direction.tcl: pin A: unknown direction 'sideways'}}}

test draw-pin-between-tracks {a pin over no track crossing stops the script with its name} -body {
    build tests/cases/draw pin_between_tracks
} -result {1 {{ERROR: tests/cases/draw/pin_between_tracks/pin_between_tracks.tcl: draw: pin_between_tracks.tcl: pin A: no track crossing inside 0.145 0.55 0.315 0.80}}}

test draw-pin-on-outline {a crossing on the pin's outline does not count} -body {
    build tests/cases/draw pin_on_outline
} -result {1 {{ERROR: tests/cases/draw/pin_on_outline/pin_on_outline.tcl: draw: pin_on_outline.tcl: pin A: no track crossing inside 0.145 0.51 0.315 0.84}}}

test draw-inv-labels {inv_1's labels sit on crossings, A on the lower of two equally near} -body {
    lassign [build cells inv_1] code errors
    list $code $errors [labels [file join $scratch build gds inv_1.gds]]
} -result {0 {} {{A 0.23 1.87 0.145 0.34 0.315 3.4} {Y 1.15 1.87 1.06 0.32 1.24 3.42}}}

test draw-pin-labels {each label box is centred on the nearest crossing and fits the pin} -body {
    lassign [build tests/cases/draw pin_labels] code errors
    list $code $errors [labels [file join $scratch build gds pin_labels.gds]]
} -result {0 {} {{A 0.23 0.51 0.145 0.425 0.315 0.595} {B 0.23 1.53 0.145 1.425 0.315 1.635} {C 0.69 2.21 0.565 2.125 0.815 2.295} {D 0.69 3.23 0.605 3.145 0.775 3.315}}}

# The contact at (0.69, 3.23) spans y 3.145 to 3.315, one grid step below the pin
test draw-pin-contact-out {a crossing whose contact leaves the pin does not count} -body {
    build tests/cases/draw pin_contact_out
} -result {1 {{ERROR: tests/cases/draw/pin_contact_out/pin_contact_out.tcl: draw: pin_contact_out.tcl: pin D: no track crossing inside 0.605 3.225 0.775 3.56 has its access contact (0.17 um) enclosed by the pin (enclosure 0 um, extension 0 um)}}}

test draw-pin-clock {a clock pin is written with USE CLOCK} -body {
    lassign [build tests/cases/draw pin_clock] code errors
    set channel [open [file join $scratch build lef pin_clock.lef]]
    set text [read $channel]
    close $channel
    list $code $errors [regexp {PIN CLK\s+DIRECTION INPUT ;\s+USE CLOCK ;} $text]
} -result {0 {} 1}

test draw-bad-use {a pin of no known use stops the script} -body {
    build tests/cases/draw bad_use
} -result {1 {{ERROR: tests/cases/draw/bad_use/bad_use.tcl: draw: bad_use.tcl: pin A: unknown use 'reset' (signal, clock or analog)}}}

# Read the merged rectangles of a GDS layer, in um
proc layer_rects {gds key} {
    set flat [gds::load $gds]
    set dbu [dict get $flat dbu]
    set rects [gds::rects $flat [techdata::get gds.$key]]
    return [lmap rect $rects {lmap value $rect {format %g [expr {round($value * $dbu * 1000) / 1000.0}]}}]
}

# Hints expected of mask_hints: the tap profile across two sites, and one more nsdm
set hint_nsdm {{0 0 0.92 0.38} {0 2.29 0.92 3.7} {0.23 1.6 0.69 1.8}}
set hint_psdm {{0 0.38 0.92 1.53} {0 3.7 0.92 4.08}}

# Magic 8.3.629 lost every hint rectangle but the first in this environment
foreach {name environment} {
    own {}
    bare {HOME=/nonexistent LANG=C.UTF-8}
    padded {HOME=/nonexistent LANG=C.UTF-8 PADDING=0123456789abcdefghijklmnopqrstuvwxyz}
} {
    test draw-mask-hints-$name "every mask hint rectangle of a layer reaches the GDS ($name environment)" -body {
        lassign [build tests/cases/draw mask_hints $environment] code errors
        set gds [file join $scratch build gds mask_hints.gds]
        list $code $errors [geom::same [layer_rects $gds nsdm] $hint_nsdm] \
            [geom::same [layer_rects $gds psdm] $hint_psdm]
    } -result {0 {} 1 1}

    test draw-tap-hints-$name "tap_1 keeps both implant patches and both strips ($name environment)" -body {
        lassign [build cells tap_1 $environment] code errors
        set gds [file join $scratch build gds tap_1.gds]
        list $code $errors [geom::same [layer_rects $gds nsdm] {{0 0 0.46 0.38} {0 2.29 0.46 3.7}}] \
            [geom::same [layer_rects $gds psdm] {{0 0.38 0.46 1.53} {0 3.7 0.46 4.08}}]
    } -result {0 {} 1 1}
}

test draw-missing {a cell with no script fails} -body {
    build tests/cases/draw no_such_cell
} -result {1 {{ERROR: tests/cases/draw/no_such_cell/no_such_cell.tcl: no layout script}}}

file delete -force [file join $scratch build]
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
