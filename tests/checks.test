# Tilqa row check tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tilqa/template.tcl
template::load
source tilqa/checks.tcl

# Make a view that keeps its class profile, lengths in nm
proc make_view {name class sites} {
    set dbu 0.001
    set width [expr {$sites * 460}]
    set layers [dict create]
    foreach key [techdata::keys] {
        if {[string match gds.* $key]} {
            dict set layers [string range $key 4 end] {}
        }
    }
    foreach shape [template::profile $class] {
        lassign $shape layer y1 y2 overhang
        set over [expr {round($overhang * 1000)}]
        dict lappend layers $layer [list [expr {-$over}] [expr {round($y1 * 1000)}] \
            [expr {$width + $over}] [expr {round($y2 * 1000)}]]
    }
    return [dict create name $name class $class sites $sites dbu $dbu frame {} width $width height 4080 \
        layers $layers present {68/20 67/20 64/20 93/44 94/20 81/4} labels {} metal_labels {} pins {} gds none]
}

proc add {view layer args} {
    dict with view {
        dict lappend layers $layer {*}$args
    }
    return $view
}

proc replace {view layer args} {
    dict set view layers $layer $args
    return $view
}

proc status {result} {
    return [dict get $result status]
}

# Read one built cell
proc built {cell} {
    return [check::view build/gds/$cell.gds [lef::read build/lef/$cell.lef]]
}

# Wells
test wells-profile {a logic view that keeps its profile passes} -body {
    status [check::wells [make_view cell logic 3]]
} -result pass

test wells-tap-profile {a tap view that keeps its profile passes} -body {
    status [check::wells [make_view tap tap 1]]
} -result pass

# The planted flaw: an overhang of 0.185 um at the right edge instead of 0.19
test wells-overhang-short {n-well overhang 0.005 um short at one edge fails} -body {
    set view [replace [make_view cell logic 3] nwell {-190 1910 1565 4270}]
    set result [check::wells $view]
    list [status $result] [dict get $result text]
} -result {fail {nwell of the logic profile is not drawn at x 1.565 to 1.57, y 1.91 to 4.27 by the right edge}}

test wells-overhang-long {n-well overhang 0.005 um long at one edge fails} -body {
    status [check::wells [replace [make_view cell logic 3] nwell {-195 1910 1570 4270}]]
} -result fail

test wells-nwell-low {n-well 0.005 um below its profile fails} -body {
    status [check::wells [replace [make_view cell logic 3] nwell {-190 1905 1570 4270}]]
} -result fail

test wells-implant-short {nsdm ending 0.005 um inside the edge fails} -body {
    status [check::wells [replace [make_view cell logic 3] nsdm {5 0 1380 1910}]]
} -result fail

# The keep-out strip of nsdm is 0.19 um deep, so a notch just past it is allowed
test wells-notch-inside {an nsdm notch 0.19 um from the edge passes} -body {
    status [check::wells [replace [make_view cell logic 3] nsdm {0 0 190 1910} {190 0 1380 1800} {1190 0 1380 1910}]]
} -result pass

test wells-notch-in-strip {an nsdm notch 0.185 um from the edge fails} -body {
    status [check::wells [replace [make_view cell logic 3] nsdm {0 0 185 1910} {185 0 1380 1800} {1190 0 1380 1910}]]
} -result fail

test wells-tap-psdm-raised {a tap psdm patch raised 0.005 um fails} -body {
    set view [make_view tap tap 1]
    set patches [lmap rect [dict get $view layers psdm] {
        lassign $rect x1 y1 x2 y2
        expr {$y1 == 380 ? [list $x1 385 $x2 1535] : $rect}
    }]
    status [check::wells [replace $view psdm {*}$patches]]
} -result fail

test wells-missing-layer {a view with no n-well fails} -body {
    status [check::wells [replace [make_view cell logic 3] nwell]]
} -result fail

# Edges
test edges-profile {a view with only its profile passes} -body {
    status [check::edges [make_view cell logic 3]]
} -result pass

# li.3 is 0.17 um, so the keep-out is 0.085 um
test edges-li1-at-limit {li1 exactly 0.085 um from an edge passes} -body {
    set result [check::edges [add [make_view cell logic 3] li1 {85 1000 255 2000}]]
    list [status $result] [dict get $result figures]
} -result {pass {layer li1 side left distance_um 0.085 keepout_um 0.085}}

# The planted flaw: one li1 shape 0.005 um inside its keep-out
test edges-li1-past-limit {li1 0.080 um from an edge fails} -body {
    set result [check::edges [add [make_view cell logic 3] li1 {1130 1000 1300 2000}]]
    list [status $result] [dict get $result text]
} -result {fail {li1 at x 1.295 to 1.3, y 1 to 2 lies within 0.085 um of the right edge and is not in the logic profile}}

test edges-outside {poly outside the cell fails} -body {
    status [check::edges [add [make_view cell logic 3] poly {-50 1000 100 1200}]]
} -result fail

test edges-tap-diffusion {tap diffusion counts as diffusion} -body {
    status [check::edges [add [make_view cell logic 3] tap {130 500 300 900}]]
} -result fail

# hvi (75/20) has neither a keep-out nor a place on the list of layers passed over
test edges-unknown-layer {shapes on a layer the check does not judge fail} -body {
    set view [make_view cell logic 3]
    dict lappend view present 75/20
    dict get [check::edges $view] text
} -result {shapes or labels on GDS layer 75/20, which the edges check does not judge}

test view-label-layers {a view counts the layers of its labels as present} -body {
    set view [built inv_1]
    list [expr {[techdata::get gds.li1.label] in [dict get $view present]}] \
        [expr {[techdata::get gds.met1.label] in [dict get $view present]}]
} -result {1 1}

test edges-built-labels {inv_1's labels lie on layers the edges check knows} -body {
    set result [check::edges [built inv_1]]
    list [status $result] [string match "*does not judge*" [dict get $result text]]
} -result {pass 0}

test edges-unjudged-text {text.drawing passes and is named as not judged} -body {
    set view [make_view cell logic 3]
    dict lappend view present 83/44
    set result [check::edges $view]
    list [status $result] [regexp {; not judged: text \(83/44\)$} [dict get $result text]]
} -result {pass 1}

test edges-unjudged-boundaries {both boundary layers pass and are named} -body {
    set view [make_view cell logic 3]
    dict lappend view present 235/4 236/0
    set result [check::edges $view]
    list [status $result] [regexp {not judged: pr_boundary \(235/4\), boundary \(236/0\)} [dict get $result text]]
} -result {pass 1}

test edges-unjudged-with-unknown {an unknown layer still fails beside a layer passed over} -body {
    set view [make_view cell logic 3]
    dict lappend view present 83/44 75/20
    set result [check::edges $view]
    list [status $result] [dict get $result text]
} -result {fail {shapes or labels on GDS layer 75/20, which the edges check does not judge; not judged: text (83/44)}}

# hvtp.2 is 0.38 um, so the keep-out is 0.38 / 2 = 0.19 um
test edges-hvtp-at-limit {hvtp exactly 0.19 um from an edge passes} -body {
    set result [check::edges [add [make_view cell logic 3] hvtp {190 2000 1190 4080}]]
    list [status $result] [dict get $result figures]
} -result {pass {layer hvtp side left distance_um 0.19 keepout_um 0.19}}

test edges-hvtp-past-limit {hvtp 0.185 um from an edge fails} -body {
    set result [check::edges [add [make_view cell logic 3] hvtp {190 2000 1195 4080}]]
    list [status $result] [dict get $result text]
} -result {fail {hvtp at x 1.19 to 1.195, y 2 to 4.08 lies within 0.19 um of the right edge and is not in the logic profile}}

test edges-met2-past-limit {met2 0.065 um from an edge fails} -body {
    status [check::edges [add [make_view cell logic 3] met2 {65 1000 205 2000}]]
} -result fail

test edges-rail-short {a met1 rail ending 0.005 um short fails} -body {
    set view [make_view cell logic 3]
    set rails [lmap rect [dict get $view layers met1] {lreplace $rect 2 2 1375}]
    status [check::edges [replace $view met1 {*}$rails]]
} -result fail

# inv_1's met1 keep-out strips end at 0.07 and 1.31 um, so the narrowed part
# lies wholly between them
proc narrowed {layer cut} {
    set view [built inv_1]
    dict set view layers $layer [geom::subtract [dict get $view layers $layer] [list $cut]]
    return [check::edges $view]
}

test edges-rail-clean {inv_1's rails as drawn pass} -body {
    status [check::edges [built inv_1]]
} -result pass

test edges-vgnd-narrowed {VGND met1 one grid step narrow from x 0.07 to 1.31 fails} -body {
    set result [narrowed met1 {70 235 1310 240}]
    list [status $result] [dict get $result text]
} -result {fail {met1 of the logic profile is not drawn at x 0.07 to 1.31, y 0.235 to 0.24; not judged: pwell.pin (122/16), pr_boundary (235/4), nwell.pin (64/16), nwell.label (64/5), pwell.label (64/59), li1.pin (67/16), li1.label (67/5), met1.pin (68/16), met1.label (68/5)}}

test edges-vpwr-narrowed {VPWR met1 one grid step narrow from x 0.07 to 1.31 fails} -body {
    status [narrowed met1 {70 3840 1310 3845}]
} -result fail

test edges-li1-narrowed {VGND li1 one grid step narrow from x 0.07 to 1.31 fails} -body {
    status [narrowed li1 {70 80 1310 85}]
} -result fail

# li1's keep-out strips end at 0.085 and 1.295 um
test edges-li1-narrowed-inside {VPWR li1 one grid step narrow between its strips fails} -body {
    set result [narrowed li1 {85 3995 1295 4000}]
    list [status $result] [string match "li1 of the logic profile is not drawn at x 0.085 to 1.295, y 3.995 to 4*" \
        [dict get $result text]]
} -result {fail 1}

test edges-rail-strap {a li1 strap leaving the rail away from the edges passes} -body {
    status [check::edges [add [make_view cell logic 3] li1 {575 0 745 1050}]]
} -result pass

# Marker
test edges-marker-short {a marker one grid step short of the right edge fails} -body {
    set result [check::edges [replace [make_view cell logic 3] marker {0 0 1375 4080}]]
    list [status $result] [dict get $result text]
} -result {fail {marker of the logic profile is not drawn at x 1.375 to 1.38, y 0 to 4.08}}

test edges-marker-low {a marker one grid step short of the top edge fails} -body {
    status [check::edges [replace [make_view cell logic 3] marker {0 0 1380 4075}]]
} -result fail

test edges-marker-long {a marker one grid step past the right edge fails} -body {
    set result [check::edges [replace [make_view cell logic 3] marker {0 0 1385 4080}]]
    list [status $result] [dict get $result text]
} -result {fail {marker at x 1.38 to 1.385, y 0 to 4.08 is not in the logic profile}}

test edges-marker-missing {a cell with no marker fails} -body {
    status [check::edges [replace [make_view cell logic 3] marker]]
} -result fail

test edges-marker-tap {tap_1's marker passes} -body {
    list [dict get [built tap_1] layers marker] [status [check::edges [built tap_1]]]
} -result {{{0 0 460 4080}} pass}

# The view takes the marker from the template's key, not from the kit's own
test edges-marker-key {a marker.layer that names another layer finds no marker in inv_1} -body {
    set template::value(marker.layer) 81/3
    status [check::edges [built inv_1]]
} -cleanup {
    set template::value(marker.layer) 81/4
} -result fail

# The nearest shape is the least distance, whichever order the shapes come in
test edges-nearest-order {the least distance is kept in both orders} -body {
    set near {300 1000 470 2000}
    set far {600 1000 770 2000}
    list [dict get [check::edges [add [make_view cell logic 3] li1 $near $far]] figures distance_um] \
        [dict get [check::edges [add [make_view cell logic 3] li1 $far $near]] figures distance_um]
} -result {0.3 0.3}

test edges-nearest-layers {the tightest margin over layers is kept in both orders} -body {
    set poly {200 1000 350 2000}
    set li1 {150 1000 320 2000}
    list [dict get [check::edges [add [add [make_view cell logic 3] poly $poly] li1 $li1] ] figures layer] \
        [dict get [check::edges [add [add [make_view cell logic 3] li1 $li1] poly $poly] ] figures layer]
} -result {li1 li1}

# inv_1 by hand: the poly contact sits at x 0.32 with npc 0.1 um around its
# 0.17 um licon, so npc starts at 0.32 - 0.085 - 0.1 = 0.135 um, exactly
# npc.2's half spacing (0.27 / 2)
test edges-inv-hand {inv_1's nearest shape matches the hand calculation} -body {
    set result [check::edges [built inv_1]]
    list [status $result] [dict get $result figures]
} -result {pass {layer npc side left distance_um 0.135 keepout_um 0.135}}

# Grid
test grid-on-crossing {a label on a crossing passes} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use SIGNAL ports {}}
    dict set view labels {{690 1870 A}}
    status [check::grid $view]
} -result pass

test grid-off-crossing {a label 0.005 um off a crossing fails} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use SIGNAL ports {}}
    dict set view labels {{695 1870 A}}
    dict get [check::grid $view] text
} -result {pin A is labelled at (0.695, 1.87), off the track crossings}

test grid-outside-cell {a label on a track beyond the cell's sites fails} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use SIGNAL ports {}}
    dict set view labels {{1610 1870 A}}
    status [check::grid $view]
} -result fail

test grid-no-label {a signal pin with no label fails} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use SIGNAL ports {}}
    dict get [check::grid $view] text
} -result {pin A has no li1 label}

test grid-supply {supply and well pins need no li1 label and are named as left out} -body {
    set view [make_view cell logic 3]
    dict set view pins VPWR {direction INOUT use POWER ports {}}
    dict set view pins VNB {direction INOUT use GROUND ports {}}
    set result [check::grid $view]
    list [status $result] [dict get $result figures left_out] [dict get $result figures uses]
} -result {pass {VPWR POWER VNB GROUND} {}}

test grid-clock-on-crossing {a clock pin labelled on a crossing passes} -body {
    set view [make_view cell logic 3]
    dict set view pins CLK {direction INPUT use CLOCK ports {}}
    dict set view labels {{690 1870 CLK}}
    set result [check::grid $view]
    list [status $result] [dict get $result figures uses]
} -result {pass {CLK CLOCK}}

test grid-clock-off-crossing {a clock pin labelled 0.005 um off a crossing fails} -body {
    set view [make_view cell logic 3]
    dict set view pins CLK {direction INPUT use CLOCK ports {}}
    dict set view labels {{690 1875 CLK}}
    dict get [check::grid $view] text
} -result {pin CLK is labelled at (0.69, 1.875), off the track crossings}

test grid-every-use {pins of every USE but POWER and GROUND are judged} -body {
    set view [make_view cell logic 3]
    foreach {name use} {S SIGNAL C CLOCK A ANALOG N SCAN T TIEOFF P POWER G GROUND} {
        dict set view pins $name [list direction INPUT use $use ports {}]
    }
    dict get [check::grid $view] text
} -result {pin S has no li1 label; pin C has no li1 label; pin A has no li1 label; pin N has no li1 label;\
pin T has no li1 label}

test grid-unknown-use {a pin of an unknown USE is an error naming it} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use NOKIND ports {}}
    dict set view labels {{690 1870 A}}
    set result [check::grid $view]
    list [status $result] [dict get $result text]
} -result {error {pin A has USE NOKIND, which is neither judged (SIGNAL, CLOCK, ANALOG, SCAN, TIEOFF) nor a supply (POWER or GROUND)}}

test grid-pin-layer {a pin layer the check cannot read is an error} -setup {
    template::set_value pin.layer met1 "a layer the checks do not read"
} -body {
    set view [make_view cell logic 3]
    dict set view pins A {direction INPUT use SIGNAL ports {}}
    dict set view labels {{690 1870 A}}
    set result [check::grid $view]
    list [status $result] [dict get $result text]
} -cleanup {
    template::set_value pin.layer li1 "restored"
} -result {error {the template's pin.layer is met1, but the grid and pins checks read pins on li1 only}}

test grid-built {every built cell passes and names its judged pins by USE} -body {
    lmap cell {inv_1 maj3_1 celem2k_1 buf_2 conb_1 tap_1 fill_1 fill_2} {
        set result [check::grid [built $cell]]
        list $cell [status $result] [dict keys [dict get $result figures uses]]
    }
} -result {{inv_1 pass {A Y}} {maj3_1 pass {A B C X}} {celem2k_1 pass {A B Y}} {buf_2 pass {A X}}\
{conb_1 pass {HI LO}} {tap_1 pass {}} {fill_1 pass {}} {fill_2 pass {}}}

# Taps: the tap contact centre is at x 0.23 um, so at a pitch of 65 sites the
# point halfway to the next tap is 65 x 0.46 / 2 = 14.95 um away (LU.2, 15.0)
proc tap_view {} {
    set view [make_view tap tap 1]
    set view [add $view tap {145 550 315 1010} {145 3050 315 3510}]
    set view [add $view licon {145 670 315 840} {145 3220 315 3390}]
    return $view
}

proc logic_view {args} {
    set view [make_view cell logic 3]
    return [add $view diff {*}$args]
}

test taps-pitch-hand {the pitch of 65 sites keeps the hand-calculated 14.95 um} -body {
    set results [check::taps [tap_view] [list [logic_view {535 400 1215 1050} {535 2350 1215 3350}]]]
    set result [lindex $results 1]
    list [status $result] [dict get $result figures distance_um]
} -result {pass 14.95}

test taps-pitch-past {one site past the pitch gives 15.18 um and fails} -body {
    set saved [template::get tap.pitch_sites]
    template::set_value tap.pitch_sites 66 "one site past the rule"
    set results [check::taps [tap_view] [list [logic_view {535 400 1215 1050}]]]
    template::set_value tap.pitch_sites $saved "restored"
    set result [lindex $results 1]
    list [status $result] [dict get $result figures distance_um]
} -result {fail 15.18}

test taps-pdiff {p-diffusion is measured from the n-well tap} -body {
    set results [check::taps [tap_view] [list [logic_view {535 2350 1215 3350}]]]
    string match "*p-diffusion*n-well tap*LU.3*" [dict get [lindex $results 1] text]
} -result 1

test taps-no-ntap {a tap cell without an n-well tap contact fails} -body {
    set view [replace [tap_view] licon {145 670 315 840}]
    set results [check::taps $view [list [logic_view {535 400 1215 1050}]]]
    lmap result $results {list [status $result] [dict get $result text]}
} -result {{fail {tap has 1 substrate and 0 n-well tap contacts; it needs both}} {error {no tap cell to judge against: tap has 1 substrate and 0 n-well tap contacts; it needs both}}}

test taps-contact-off-tap {a contact off the tap diffusion is not a tap contact} -body {
    set view [replace [tap_view] tap {145 3050 315 3510}]
    status [lindex [check::taps $view [list [logic_view {535 400 1215 1050}]]] 0]
} -result fail

# Of two substrate contacts the nearer one counts, in either order; the far
# one sits 19.2 um above the diffusion, so it alone would give 19.2 um
test taps-contact-order {the nearest contact is taken in both orders} -body {
    set low {145 670 315 840}
    set high {145 20170 315 20340}
    set values {}
    foreach contacts [list [list $low $high] [list $high $low]] {
        set view [replace [tap_view] licon {*}$contacts {145 3220 315 3390}]
        set view [add $view tap {145 20050 315 20460}]
        set view [add $view psdm {0 20000 460 20500}]
        lappend values [dict get [lindex [check::taps $view [list [logic_view {535 400 1215 1050}]]] 1] figures distance_um]
    }
    set values
} -result {14.95 14.95}

test taps-far-contact-alone {the far contact alone gives the larger distance} -body {
    set view [replace [tap_view] licon {145 20170 315 20340} {145 3220 315 3390}]
    set view [add $view tap {145 20050 315 20460}]
    set view [add $view psdm {0 20000 460 20500}]
    dict get [lindex [check::taps $view [list [logic_view {535 400 1215 1050}]]] 1] figures distance_um
} -result 19.855

test taps-cell-order {the farthest diffusion is kept in both orders} -body {
    set near {535 400 700 1050}
    set far {535 400 1215 1050}
    list [dict get [lindex [check::taps [tap_view] [list [logic_view $near $far]]] 1] figures distance_um] \
        [dict get [lindex [check::taps [tap_view] [list [logic_view $far $near]]] 1] figures distance_um]
} -result {14.95 14.95}

test taps-too-wide {a cell wider than the gap between taps fails} -body {
    set view [make_view wide logic 70]
    status [lindex [check::taps [tap_view] [list $view]] 1]
} -result fail

test taps-built {every built logic cell passes against tap_1} -body {
    set views [lmap cell {inv_1 maj3_1 celem2k_1 buf_2 conb_1 fill_1 fill_2} {built $cell}]
    lmap result [check::taps [built tap_1] $views] {status $result}
} -result {pass pass pass pass pass pass pass pass}

# Site, height and width against the template
proc misfit_view {cell changes} {
    set macros [lef::read build/lef/$cell.lef]
    foreach {key value} $changes {
        dict set macros $cell $key $value
    }
    return [check::view build/gds/$cell.gds $macros]
}

proc every_check {view} {
    set found {}
    foreach name {wells edges grid pins} {
        set result [check::cell $name $view]
        lappend found [list $name [status $result] [dict get $result text]]
    }
    return $found
}

test frame-two-rows {a cell two rows high fails every check with both heights} -body {
    every_check [misfit_view inv_1 {size {1.38 8.16}}]
} -result {{wells fail {does not fit the tilqa12t site (height 8.16 um, template 4.08 um)}} {edges fail {does not fit the tilqa12t site (height 8.16 um, template 4.08 um)}} {grid fail {does not fit the tilqa12t site (height 8.16 um, template 4.08 um)}} {pins fail {does not fit the tilqa12t site (height 8.16 um, template 4.08 um)}}}

test frame-height-past {a height 0.005 um past the row fails} -body {
    lsort -unique [lmap result [every_check [misfit_view inv_1 {size {1.38 4.085}}]] {lindex $result 1}]
} -result fail

test frame-site {a cell on another site fails every check with both names} -body {
    lsort -unique [lmap result [every_check [misfit_view inv_1 {site unithd}]] {lrange $result 1 2}]
} -result {{fail {does not fit the tilqa12t site (SITE unithd, template tilqa12t)}}}

test frame-no-site {a cell with no SITE fails} -body {
    dict get [check::cell wells [misfit_view inv_1 {site {}}]] text
} -result {does not fit the tilqa12t site (no SITE, template tilqa12t)}

test frame-width-past {a width 0.005 um past three sites fails} -body {
    lsort -unique [lmap result [every_check [misfit_view inv_1 {size {1.385 4.08}}]] {lrange $result 1 2}]
} -result {{fail {does not fit the tilqa12t site (width 1.385 um, not a whole number of 0.46 um sites)}}}

test frame-width-short {a width 0.005 um short of three sites fails} -body {
    status [check::cell edges [misfit_view inv_1 {size {1.375 4.08}}]]
} -result fail

test frame-correct {inv_1 as built fits and passes} -body {
    set view [built inv_1]
    list [dict get $view frame] [lmap name {wells edges grid} {status [check::cell $name $view]}]
} -result {{} {pass pass pass}}

# The kit's own inv_1 macro, given to the project's inv_1 layout
test frame-kit-macro {the kit's unithd inv_1 macro fails with every mismatch} -body {
    set kit [lef::read [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
    set macros [dict create inv_1 [dict get $kit sky130_fd_sc_hd__inv_1]]
    dict get [check::cell edges [check::view build/gds/inv_1.gds $macros]] text
} -result {does not fit the tilqa12t site (SITE unithd, template tilqa12t; height 2.72 um, template 4.08 um)}

test frame-taps-cell {a cell two rows high fails the taps check while the others are judged} -body {
    set views [list [misfit_view inv_1 {size {1.38 8.16}}] [built maj3_1]]
    lmap result [check::taps [built tap_1] $views] {list [dict get $result cell] [status $result]}
} -result {{tap_1 pass} {inv_1 fail} {maj3_1 pass}}

test frame-taps-tap {a tap cell on another site fails, and every other cell cannot be judged} -body {
    set results [check::taps [misfit_view tap_1 {site unithd}] [list [built inv_1] [built maj3_1]]]
    lmap result $results {list [dict get $result cell] [status $result] [dict get $result text]}
} -result {{tap_1 fail {tap_1 does not fit the tilqa12t site (SITE unithd, template tilqa12t)}} {inv_1 error {no tap cell to judge against: tap_1 does not fit the tilqa12t site (SITE unithd, template tilqa12t)}} {maj3_1 error {no tap cell to judge against: tap_1 does not fit the tilqa12t site (SITE unithd, template tilqa12t)}}}

# Views of built files
test view-classes {tap_1 reads as a tap and inv_1 as logic} -body {
    list [dict get [built tap_1] class] [dict get [built inv_1] class] [dict get [built inv_1] sites]
} -result {tap logic 3}

test view-missing-gds {a missing GDS fails} -body {
    check::view $scratch/none.gds [lef::read build/lef/inv_1.lef]
} -returnCodes error -match glob -result {gds: missing file *none.gds}

test view-missing-macro {a GDS without a LEF macro fails} -body {
    check::view build/gds/inv_1.gds [lef::read build/lef/tap_1.lef]
} -returnCodes error -result {no LEF macro for inv_1 (from build/gds/inv_1.gds)}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
