# Template tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tilqa template.tcl]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit cannot be read"
    exit 1
}
set realRoot $env(PDK_ROOT)
set fakeRoot [file join $scratch pdk]
set kitFiles {
    lef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    tech sky130A/libs.tech/magic/sky130A.tech
    deck sky130A/libs.tech/klayout/drc/sky130A_mr.drc
}

# Copy the kit files with one text replaced in one of them
proc fake_kit {tag pattern replacement} {
    global kitFiles realRoot fakeRoot
    file delete -force $fakeRoot
    foreach {name path} $kitFiles {
        set channel [open [file join $realRoot $path]]
        set text [read $channel]
        close $channel
        if {$name eq $tag} {
            if {[regsub -- $pattern $text $replacement text] != 1} {
                error "pattern '$pattern' does not match exactly once in $name"
            }
        }
        file mkdir [file dirname [file join $fakeRoot $path]]
        set channel [open [file join $fakeRoot $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $fakeRoot
}

# Shrink or widen the latch-up reach by changing its last grow steps
proc reach_kit {ptap ntap} {
    fake_kit tech {(templayer ptap_reach.*?)grow 635(.*?templayer ntap_reach.*?)grow 945} \
        "\\1grow $ptap\\2grow $ntap"
}

# Frame values against the site and the kit
test template-site {site, tracks and rails} -body {
    template::load -pdk_root $realRoot
    lmap key {site.name site.width site.height tracks track.pitch_y track.offset_y
        track.offset_x rail.met1_width rail.li1_width grid} {template::get $key}
} -result {tilqa12t 0.46 4.08 12 0.34 0.17 0.23 0.48 0.17 0.005}

test template-tracks {track positions} -body {
    list [template::tracks_x 3] [lindex [template::tracks_y] 0] [lindex [template::tracks_y] end]
} -result {{0.23 0.69 1.15} 0.17 3.91}

# Half of each spacing rule, rounded up; 0.27 / 2 = 0.135 is on the grid
test template-keepouts {edge keep-outs against the halved rules} -body {
    lmap layer {diff poly licon npc li1 mcon met1 nwell nsdm psdm} {template::get keepout.$layer}
} -result {0.135 0.105 0.085 0.135 0.085 0.095 0.07 0.635 0.19 0.19}

# hvtp.2 0.38 / 2 = 0.19, via.2 0.17 / 2 = 0.085, via4.2 0.8 / 2 = 0.4, met5.2 1.6 / 2 = 0.8
test template-keepouts-upper {keep-outs of hvtp, the vias and the upper metals} -body {
    lmap layer {hvtp via met2 via2 met3 via3 met4 via4 met5} {template::get keepout.$layer}
} -result {0.19 0.085 0.07 0.1 0.15 0.1 0.15 0.4 0.8}

# 0.385 / 2 = 0.1925 rounds up to 0.195
test template-keepout-hvtp-rounded {an hvtp.2 of 0.385 um gives a keep-out of 0.195 um} -body {
    template::load -pdk_root [fake_kit deck {hvtp.space\(0.38,} {hvtp.space(0.385,}]
    list [template::get keepout.hvtp] [template::reason keepout.hvtp]
} -result {0.195 {half of hvtp.2 (0.385 um), rounded up to the grid}}

test template-hvtp-garbled {an unreadable hvtp.2 stops the load} -body {
    template::load -pdk_root [fake_kit deck {hvtp.space\(0.38,} {hvtp.space(0.3B,}]
} -returnCodes error -match glob -result "techdata: *sky130A_mr.drc:*: cannot read rule hvtp.2 from *"

test template-hvtp-missing {a kit without hvtp.2 stops the load} -body {
    template::load -pdk_root [fake_kit deck {output\("hvtp.2"} {output("hvtp.2x"}]
} -returnCodes error -match glob -result "techdata: *sky130A_mr.drc: rule hvtp.2 not found"

# Layers the edges check passes over
test template-unjudged {boundaries, text, markers, labels and pins are listed with their numbers} -body {
    template::load -pdk_root $realRoot
    set found {}
    foreach entry [template::unjudged] {
        lassign $entry name gds reason
        if {$name in {pr_boundary boundary text diode poly.short met5.short li1.label met1.pin pwell.pin}} {
            lappend found $name $gds
        }
        if {$reason eq ""} {
            lappend found $name "no reason"
        }
    }
    set found
} -result {pr_boundary 235/4 boundary 236/0 text 83/44 diode 81/23 poly.short 66/15 met5.short 72/15 li1.label 67/5 met1.pin 68/16 pwell.pin 122/16}

test template-unjudged-garbled {a layer passed over without a GDS number is refused} -body {
    template::unjudge text 83/4x "free text"
} -returnCodes error -result "template: layer text has no GDS number ('83/4x')"

test template-unjudged-unknown-key {a layer passed over by an unknown tech-data key is refused} -body {
    template::unjudge text gds.text "free text"
} -returnCodes error -result "techdata: unknown key gds.text"

# The marker key against the kit's STDCELL layer
test template-marker-kit {marker.layer agrees with the kit's areaid.standardc} -body {
    list [template::get marker.layer] [techdata::get gds.marker]
} -result {81/4 81/4}

test template-marker-mismatch {a kit whose STDCELL layer is not marker.layer stops the load} -body {
    template::load -pdk_root [fake_kit tech {(layer STDCELL scnfet[^\n]*\n[^\n]*\n[^\n]*\n\s*calma) 81 4} {\1 81 3}]
} -returnCodes error -match glob -result "template: marker.layer 81/4 differs from the kit's areaid.standardc layer 81/3 (STDCELL at *sky130A.tech:*)"

test template-drawing-values {values no check reads say so} -body {
    template::load -pdk_root $realRoot
    lmap key {rail.contact_pitch device.min_width} {
        string match "*, a drawing value that no Tilqa check reads" [template::reason $key]
    }
} -result {1 1}

# Tap pitch by hand: floor(2 x 15.0 / 0.46) = floor(65.2) = 65 sites
test template-tap-pitch {tap pitch from the kit's latch-up reach} -body {
    template::get tap.pitch_sites
} -result 65

# 2 x 14.95 / 0.46 is exactly 65, one grid step less gives 64
test template-tap-pitch-at-limit {a reach of exactly 65 half-sites keeps 65} -body {
    template::load -pdk_root [reach_kit 585 895]
    template::get tap.pitch_sites
} -result 65

test template-tap-pitch-past-limit {a reach 0.005 um short of it drops to 64} -body {
    template::load -pdk_root [reach_kit 580 890]
    template::get tap.pitch_sites
} -result 64

# Two sites is the least tap pitch that leaves room between taps
test template-check-pitch {a tap pitch of 2 sites passes and 1 fails} -body {
    template::load -pdk_root $realRoot
    set template::value(tap.pitch_sites) 2
    template::check
    set template::value(tap.pitch_sites) 1
    template::check
} -returnCodes error -result "template: latch-up reach 15.0 um leaves no room between taps"

test template-check-half-site {a site whose half width is off the grid fails} -body {
    template::load -pdk_root $realRoot
    set template::value(site.width) 0.465
    template::check
} -returnCodes error -result "template: half of site.width is off the manufacturing grid, so the site cannot be mirrored"

test template-profile-logic {logic profile bands} -body {
    template::load -pdk_root $realRoot
    template::profile logic
} -result {{met1 -0.24 0.24 0} {met1 3.84 4.32 0} {li1 -0.085 0.085 0} {li1 3.995 4.165 0} {nwell 1.91 4.27 0.19} {marker 0 4.08 0} {nsdm 0 1.91 0} {psdm 1.91 4.08 0}}

test template-profile-tap {tap profile keeps 0.38 um to a neighbour's bands} -body {
    set bands [lrange [template::profile tap] 6 end]
    list $bands [format %.4f [expr {1.91 - [lindex $bands 1 2]}]] [format %.4f [expr {[lindex $bands 2 1] - 1.91}]]
} -result {{{nsdm 0 0.38 0} {psdm 0.38 1.53 0} {nsdm 2.29 3.7 0} {psdm 3.7 4.08 0}} 0.3800 0.3800}

test template-profile-unknown {unknown class} -body {
    template::profile sram
} -returnCodes error -result "template: no edge profile for cell class 'sram' (logic or tap)"

test template-unknown-key {unknown value} -body {
    template::get pin.spacing
} -returnCodes error -result "template: no value 'pin.spacing' in the tilqa12t template"

# Access pad area is 0.37 x 0.23 = 0.0851 um2
test template-pad-at-limit {met1.6 equal to the pad area passes} -body {
    template::load -pdk_root [fake_kit tech {83000 140 "Metal1 minimum area} {85100 140 "Metal1 minimum area}]
    template::get access.pad_x
} -result 0.37

test template-pad-past-limit {met1.6 one step over the pad area fails} -body {
    template::load -pdk_root [fake_kit tech {83000 140 "Metal1 minimum area} {85125 140 "Metal1 minimum area}]
} -returnCodes error -match glob -result "template: access pad area 0.0851* um^2 is under met1.6"

test template-pitch-mismatch {a vertical li1 pitch other than the site width fails} -body {
    template::load -pdk_root [fake_kit lef {PITCH 0.46 0.34} {PITCH 0.465 0.34}]
} -returnCodes error -result "template: site width 0.46 um differs from the kit's vertical pitch 0.465 um"

test template-grid {a grid that does not divide the template fails} -body {
    template::load -pdk_root [fake_kit lef {MANUFACTURINGGRID 0.005} {MANUFACTURINGGRID 0.02}]
} -returnCodes error -match glob -result "template: * is off the 0.02 um manufacturing grid"

test template-nokit {a kit that is not on this machine fails} -body {
    template::load -pdk_root $realRoot -kit nokit
} -returnCodes error -result "techdata: kit nokit is not supported (sky130A only)"

test template-missing-kit {a missing kit folder fails} -body {
    template::load -pdk_root [file join $scratch nowhere]
} -returnCodes error -match glob -result "techdata: missing file *"

file delete -force $fakeRoot
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
