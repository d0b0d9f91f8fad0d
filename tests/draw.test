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
proc build {folder cell} {
    global env magicrc scratch
    set env(TILQA_CELL) $cell
    set env(TILQA_CELLS) $folder
    set env(TILQA_BUILD) [file join $scratch build]
    set code [catch {
        exec magic -dnull -noconsole -rcfile $magicrc draw/build.tcl </dev/null 2>@1
    } output]
    unset env(TILQA_CELLS) env(TILQA_BUILD)
    set errors [lsearch -all -inline [split $output \n] ERROR:*]
    return [list $code $errors]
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

test draw-missing {a cell with no script fails} -body {
    build tests/cases/draw no_such_cell
} -result {1 {{ERROR: tests/cases/draw/no_such_cell/no_such_cell.tcl: no layout script}}}

file delete -force [file join $scratch build]
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
