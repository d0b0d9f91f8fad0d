# Pin access check tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so Magic's tech file cannot be found"
    exit 1
}
source tilqa/template.tcl
source tilqa/pins.tcl
template::load
set cases tests/cases/pins
set magic [pins::magic_command]

# Build one cell into the scratch folder and read its view
proc cell_view {folder cell} {
    global env magic scratch
    puts "building $cell"
    set build [file join $scratch build]
    set env(TILQA_CELL) $cell
    set env(TILQA_CELLS) $folder
    set env(TILQA_BUILD) $build
    set code [catch {exec {*}$magic draw/build.tcl </dev/null 2>@1} output]
    unset env(TILQA_CELLS) env(TILQA_BUILD)
    if {$code || ![string match "*draw: wrote $cell*" $output]} {
        error "cannot build $cell: [lrange [split $output \n] end-5 end]"
    }
    return [check::view [file join $build gds $cell.gds] [lef::read [file join $build lef $cell.lef]]]
}

# Reasons against one crossing, or "untried"
proc reasons {result pin x y} {
    foreach crossing [dict get $result figures crossings] {
        if {[lrange $crossing 0 2] eq [list $pin $x $y]} {
            return [lindex $crossing 3]
        }
    }
    return untried
}

proc fake {mode} {
    global magic cases
    return [list [info nameofexecutable] [file join $cases fake_magic.tcl] $mode {*}$magic]
}

set inv [cell_view cells inv_1]
set strap [cell_view $cases strap]
set exact [cell_view $cases exact]
set swapped [cell_view $cases swapped]
set short [cell_view $cases short]
set clock_one [cell_view $cases clock_one]
set clock_two [cell_view $cases clock_two]
# Write inv_1's layout script with pin A cut to y y1 to 2.04 um
proc cut_inv {name y1} {
    global scratch
    set channel [open cells/inv_1/inv_1.tcl]
    set text [read $channel]
    close $channel
    set old_pin "draw::pin A input 0.145 0.34 0.405 3.74"
    set old_begin "draw::begin inv_1 3 logic"
    foreach line [list $old_pin $old_begin] {
        if {[string first $line $text] < 0} {
            error "inv_1.tcl no longer holds \"$line\", so the cut cases cannot be written"
        }
    }
    set folder [file join $scratch cut_cases]
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $name.tcl] w]
    puts -nonewline $channel [string map [list $old_pin "draw::pin A input 0.145 $y1 0.405 2.04" \
        $old_begin "draw::begin $name 3 logic"] $text]
    close $channel
    return $folder
}

set cut [cell_view [cut_inv inv_cut 1.53] inv_cut]
set cut_enclosed [cell_view [cut_inv inv_cut_enclosed 1.445] inv_cut_enclosed]
set cut_short [cell_view [cut_inv inv_cut_short 1.45] inv_cut_short]

# Hand count of inv_1 from cells/inv_1/inv_1.tcl
#
# A is li1 from x 0.145 to 0.405 and y 0.34 to 3.74, so it holds track x 0.23
# at y 0.51 to 3.57 (j = 1 to 10), 10 crossings. The contact (0.145 to 0.315)
# stays on A's li1, and each pad (x 0.045 to 0.415, 0.23 um tall) is
# 0.155 um from the rails at j = 1 and 10 (met1.2 asks 0.14) with no other
# met1 in the cell, so all 10 are free.
# Y is li1 from x 1.005 to 1.24 and y 0.32 to 3.43, so it holds track x 1.15
# at y 0.51 to 3.23 (j = 1 to 9), 9 crossings. The contact (1.065 to 1.235)
# stays on Y's li1 and lands on its diffusion contacts, which is allowed, and
# the pads again keep 0.155 um from the rails, so all 9 are free.
# The sum is 10 + 9 = 19.
test pins-inv-hand {inv_1 scores its hand-counted free crossings} -body {
    set result [check::pins $inv]
    set free [dict get $result figures free]
    list [dict get $result status] [expr {[dict get $free A] + [dict get $free Y]}] $free
} -result {pass 19 {A 10 Y 9}}

# Pad areas around met1.6 (0.083 um^2) at the template's height of 0.23 um
test pins-area-limit {a pad of 0.365 by 0.23 um leaves a free crossing free} -setup {
    template::set_value access.pad_x 0.365 "smallest pad on the grid that meets met1.6"
} -body {
    reasons [check::pins $inv] A 0.23 1.87
} -cleanup {
    template::load
} -result {}

test pins-area-short {a pad of 0.36 by 0.23 um breaks met1.6} -setup {
    template::set_value access.pad_x 0.36 "one grid step under met1.6"
} -body {
    set result [check::pins $inv]
    list [dict get $result status] [reasons $result A 0.23 1.87] [dict get $result figures least]
} -cleanup {
    template::load
} -result {fail met1.6 0}

# A strap of VGND meets the pads of A at its three lowest crossings
test pins-foreign-net {a pad that merges into another net's met1 blocks its crossing} -body {
    set result [check::pins $strap]
    list [reasons $result A 0.23 0.85] [reasons $result A 0.23 1.53] [dict get $result figures free]
} -result {{{pad touches met1 of net VGND}} {} {A 7}}

test pins-exact {a pin with exactly the required count passes} -body {
    set result [check::pins $exact]
    list [dict get $result status] [dict get $result figures free]
} -result {pass {A 2 B 3}}

test pins-short {a pin one crossing short fails and is named} -body {
    set result [check::pins $short]
    list [dict get $result status] [dict get $result figures free] [dict get $result text]
} -match glob -result {fail {A 1 B 3} {A below 2 free crossings: *}}

test pins-least-first {the least count is found on the first pin} -body {
    set figures [dict get [check::pins $exact] figures]
    list [dict get $figures least] [dict get $figures least_pin]
} -result {2 A}

test pins-least-second {the least count is found on the second pin} -body {
    set figures [dict get [check::pins $swapped] figures]
    list [dict get $figures least] [dict get $figures least_pin]
} -result {2 B}

# Pins by USE
test pins-clock-one {a clock pin with one free crossing fails} -body {
    set result [check::pins $clock_one]
    list [dict get $result status] [dict get $result figures free] [dict get $result figures uses]
} -result {fail {CLK 1} {CLK CLOCK}}

test pins-clock-two {a clock pin with two free crossings passes} -body {
    set result [check::pins $clock_two]
    list [dict get $result status] [dict get $result figures free] [dict get $result figures uses]
} -result {pass {CLK 2} {CLK CLOCK}}

test pins-left-out {power and ground pins are left out and named} -body {
    set figures [dict get [check::pins $inv] figures]
    list [dict get $figures uses] [dict get $figures left_out]
} -result {{A SIGNAL Y SIGNAL} {VPWR POWER VGND GROUND VPB POWER VNB GROUND}}

test pins-unknown-use {a pin of an unknown USE is an error naming it} -body {
    set view $inv
    dict set view pins A use NOKIND
    set result [check::pins $view]
    list [dict get $result status] [dict get $result text]
} -match glob -result {error {pin A has USE NOKIND, which is neither judged *}}

test pins-no-use {a pin with no USE in its LEF is judged as SIGNAL} -setup {
    set lef [file join $scratch build lef inv_1.lef]
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set at [string first "USE SIGNAL ;" $text]
    set copy [file join $scratch no_use.lef]
    set channel [open $copy w]
    puts -nonewline $channel [string replace $text $at [expr {$at + 11}] ""]
    close $channel
} -body {
    set view [check::view [dict get $inv gds] [lef::read $copy]]
    set result [check::pins $view]
    list [dict get $result status] [dict get $result figures free] [dict get $result figures uses]
} -cleanup {
    file delete $copy
} -result {pass {A 10 Y 9} {A SIGNAL Y SIGNAL}}

test pins-layer-unknown {a pin layer the check cannot read is an error} -setup {
    template::set_value pin.layer met1 "a layer the checks do not read"
} -body {
    set result [check::pins $inv]
    list [dict get $result status] [dict get $result text]
} -cleanup {
    template::load
} -result {error {the template's pin.layer is met1, but the grid and pins checks read pins on li1 only}}

# Contact enclosure: mcon is 0.17 um, so a contact at y 1.53 spans 1.445 to
# 1.615 um, and with the kit's li1 enclosure of 0 um A must reach down to
# 1.53 - 0.085 - 0 = 1.445 um. The crossing at y 1.87 spans 1.785 to 1.955,
# inside A's top edge at 2.04.
test pins-cut-outline {A with a crossing on its outline has one free crossing and fails} -body {
    set result [check::pins $cut]
    list [dict get $result status] [dict get $result figures free] [reasons $result A 0.23 1.53] \
        [reasons $result A 0.23 1.87]
} -result {fail {A 1 Y 9} {{contact not enclosed by A's li1 (enclosure 0 um, extension 0 um)}} {}}

test pins-cut-enclosed {A down to 1.445 um encloses the contact at y 1.53 and passes with 2} -body {
    set result [check::pins $cut_enclosed]
    list [dict get $result status] [dict get $result figures free] [reasons $result A 0.23 1.53]
} -result {pass {A 2 Y 9} {}}

test pins-cut-short {A down to 1.45 um, one grid step short, fails} -body {
    set result [check::pins $cut_short]
    list [dict get $result status] [dict get $result figures free]
} -result {fail {A 1 Y 9}}

# With an enclosure of 0.005 um, A's contacts at x 0.145 to 0.315 sit flush with
# its left edge at 0.145, so neither crossing of A counts. Y's contacts at x 1.065
# to 1.235 keep 0.06 and 0.005 um inside Y (1.005 to 1.24), so Y keeps its 9.
test pins-enclosure-from-kit {an enclosure of one grid step in the tech data blocks flush contacts} -setup {
    techdata::put mcon.li1_enclosure 0.005 test 0
} -body {
    set result [check::pins $cut_enclosed]
    list [dict get $result status] [dict get $result figures free] [reasons $result A 0.23 1.53]
} -cleanup {
    template::load
} -result {fail {A 0 Y 9} {{contact not enclosed by A's li1 (enclosure 0.005 um, extension 0 um)}}}

test pins-cut-label {the layout script labels A where the check finds the contact enclosed} -body {
    lsearch -inline -index 2 [dict get $cut labels] A
} -result {230 1870 A}

# Enclosure of a contact from 0 to 170 in x and y, in database units
test pins-encloses-flush {a pin flush with the contact encloses it at 0} -body {
    geom::encloses {{0 0 170 170}} {0 0 170 170} 0 0
} -result 1

test pins-encloses-left {a pin one step short on the left does not} -body {
    geom::encloses {{5 0 170 170}} {0 0 170 170} 0 0
} -result 0

test pins-encloses-top {a pin one step short at the top does not} -body {
    geom::encloses {{0 0 170 165}} {0 0 170 170} 0 0
} -result 0

test pins-encloses-surround {a surround of 5 needs 5 on every side} -body {
    list [geom::encloses {{-5 -5 175 175}} {0 0 170 170} 5 0] [geom::encloses {{-5 -5 175 170}} {0 0 170 170} 5 0]
} -result {1 0}

test pins-encloses-extension {an extension is needed on two opposite sides, in x or in y} -body {
    list [geom::encloses {{-60 0 230 170}} {0 0 170 170} 0 60] [geom::encloses {{0 -60 170 230}} {0 0 170 170} 0 60] \
        [geom::encloses {{-60 -60 170 170}} {0 0 170 170} 0 60]
} -result {1 1 0}

test pins-encloses-union {two pin rectangles that meet enclose a contact across their seam} -body {
    list [geom::encloses {{0 0 100 170} {100 0 170 170}} {0 0 170 170} 0 0] \
        [geom::encloses {{0 0 100 170} {105 0 170 170}} {0 0 170 170} 0 0]
} -result {1 0}

# Inputs and runs that must give an error
test pins-no-gds {a missing GDS is an error} -setup {
    set copy [file join $scratch lost.gds]
    file copy -force [dict get $inv gds] $copy
    set view [check::view $copy [lef::read [file join $scratch build lef inv_1.lef]]]
    file delete $copy
} -body {
    set result [check::pins $view]
    list [dict get $result status] [dict get $result text]
} -match glob -result {error {GDS * is missing}}

test pins-no-magic {a missing Magic command is an error} -body {
    set result [check::pins $inv [list no_such_magic -dnull]]
    list [dict get $result status] [dict get $result text]
} -match glob -result {error {Magic's tries could not be read: couldn't execute "no_such_magic"*}}

test pins-no-done {output without DONE is an error} -body {
    set result [check::pins $inv [fake no_done]]
    list [dict get $result status] [dict get $result text]
} -result {error {Magic's tries could not be read: no DONE line}}

test pins-unparsed {a garbled result line is an error} -body {
    set result [check::pins $inv [fake unparsed]]
    list [dict get $result status] [dict get $result text]
} -result {error {Magic's tries could not be read: unparsed line: RESULT pin A x 0.23 y 0.51 new_errors 0 ok}}

test pins-dropped {a crossing without a line is an error} -body {
    set result [check::pins $inv [fake dropped]]
    list [dict get $result status] [dict get $result text]
} -result {error {Magic's tries could not be read: no line for pin A at 0.23 0.51}}

test pins-status {a non-zero exit is an error} -body {
    set result [check::pins $inv [fake status]]
    list [dict get $result status] [dict get $result text]
} -match glob -result {error {Magic's tries could not be read: Magic exited with status 2*}}

test pins-flood {a run past the line count is stopped and is an error} -body {
    set result [check::pins $inv [fake flood]]
    list [dict get $result status] [dict get $result text]
} -match glob -result {error {Magic's tries could not be read: Magic printed more than * lines}}

file delete -force [file join $scratch build]
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
