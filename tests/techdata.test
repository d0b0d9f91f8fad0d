# Kit tech data tests

package require tcltest 2.5
namespace import tcltest::test

# Work in a scratch folder outside the tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

source [file join [file dirname [file normalize [info script]]] .. tilqa techdata.tcl]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit cannot be read"
    exit 1
}
set realRoot $env(PDK_ROOT)
set fakeRoot [file join [tcltest::temporaryDirectory] pdk]
set files {
    lef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    tech sky130A/libs.tech/magic/sky130A.tech
    deck sky130A/libs.tech/klayout/drc/sky130A_mr.drc
}

# Known values of the real kit
set known {
    kit sky130A grid 0.005
    li1.pitch_x 0.46 li1.pitch_y 0.34 li1.offset_x 0.23 li1.offset_y 0.17 li1.width 0.17
    met1.pitch 0.34 met1.offset 0.17 met1.width 0.14
    met2.pitch 0.46 met2.offset 0.23 met2.width 0.14 mcon.width 0.17
    mcon.li1_enclosure 0 mcon.li1_extension 0
    latchup 15.0 latchup.ptap 15.0 latchup.ntap 15.0
    rule.diff/tap.3 0.27 rule.diff/tap.8 0.18 rule.diff/tap.9 0.34 rule.diff/tap.10 0.18
    rule.diff/tap.11 0.13 rule.nwell.1 0.84 rule.nwell.2a 1.27
    rule.poly.1a 0.15 rule.poly.2 0.21 rule.poly.4 0.075 rule.poly.7 0.25 rule.poly.8 0.13
    rule.licon.1 0.17 rule.licon.2 0.17 rule.licon.5a 0.04 rule.licon.5c 0.06 rule.licon.7 0.12
    rule.licon.8 0.05 rule.licon.8a 0.08 rule.licon.11 0.055 rule.licon.14 0.19
    rule.li.1 0.17 rule.li.3 0.17 rule.li.5 0.08 rule.li.6 0.0561
    rule.met1.1 0.14 rule.met1.2 0.14 rule.met1.6 0.083
    rule.met2.2 0.14 rule.met3.2 0.3 rule.met4.2 0.3 rule.met5.2 1.6
    rule.nsdm.1 0.38 rule.nsdm.2 0.38 rule.psdm.1 0.38 rule.psdm.2 0.38 rule.ct.2 0.19
    rule.npc.1 0.27 rule.npc.2 0.27 rule.hvtp.2 0.38
    rule.via.2 0.17 rule.via2.2 0.2 rule.via3.2 0.2 rule.via4.2 0.8
    gds.nwell 64/20 gds.diff 65/20 gds.tap 65/44 gds.psdm 94/20 gds.nsdm 93/44 gds.poly 66/20
    gds.licon 66/44 gds.npc 95/20 gds.li1 67/20 gds.li1.label 67/5 gds.li1.pin 67/16
    gds.mcon 67/44 gds.met1 68/20 gds.met1.label 68/5 gds.marker 81/4 gds.boundary 235/4
    gds.met1.pin 68/16 gds.nwell.label 64/5 gds.nwell.pin 64/16 gds.pwell.label 64/59
    gds.pwell.pin 122/16 gds.hvtp 78/44 gds.via 68/44 gds.met2 69/20 gds.via2 69/44 gds.met3 70/20
    gds.via3 70/44 gds.met4 71/20 gds.via4 71/44 gds.met5 72/20 gds.diff.label 65/6 gds.diff.pin 65/16
    gds.tap.label 65/5 gds.poly.label 66/5 gds.poly.pin 66/16 gds.poly.short 66/15
    gds.met2.label 69/5 gds.met2.pin 69/16 gds.met3.label 70/5 gds.met3.pin 70/16
    gds.met4.label 71/5 gds.met4.pin 71/16 gds.met5.label 72/5 gds.met5.pin 72/16 gds.diode 81/23
}

# Compare key and value pairs, numbers to 1e-9
proc same_values {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach {key value} $expected {gotKey got} $actual {
        if {$key ne $gotKey} {
            return 0
        }
        if {[string is double -strict $value] && [string is double -strict $got]} {
            if {abs($value - $got) > 1e-9} {
                return 0
            }
        } elseif {$value ne $got} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch values same_values

proc read_values {keys} {
    set result {}
    foreach key $keys {
        lappend result $key [techdata::get $key]
    }
    return $result
}

# Read the real kit
puts "reading the kit in $realRoot"
techdata::load -pdk_root $realRoot
foreach {tag path} $files {
    set channel [open [file join $realRoot $path]]
    set text($tag) [split [read $channel] \n]
    close $channel
    set tagOf([file join $realRoot $path]) $tag
}
foreach key [techdata::keys] {
    regexp {^(.*):(\d+)$} [techdata::source_of $key] -> path line
    set source($key) [list $tagOf($path) $line]
}

# Resolve an edit to file tag, line, old and new text. An edit is either
# {KEY OLD NEW}, on the line the real kit's KEY was read from, or
# {TAG ANCHOR OLD NEW}, on the first line holding OLD at or after the first
# line holding ANCHOR.
proc locate {edit} {
    global source text
    if {[llength $edit] == 3} {
        lassign $edit key old new
        lassign $source($key) tag line
        if {[string first $old [lindex $text($tag) $line-1]] < 0} {
            error "\"$old\" is not on line $line of $tag, where $key was read"
        }
        return [list $tag $line $old $new]
    }
    lassign $edit tag anchor old new
    set line 0
    if {$anchor ne ""} {
        set line [lsearch -exact [lmap row $text($tag) {expr {[string first $anchor $row] >= 0}}] 1]
    }
    set lines [lrange $text($tag) $line end]
    set offset [lsearch -exact [lmap row $lines {expr {[string first $old $row] >= 0}}] 1]
    if {$line < 0 || $offset < 0} {
        error "no \"$old\" after \"$anchor\" in $tag"
    }
    return [list $tag [expr {$line + $offset + 1}] $old $new]
}

proc line_of {edit} {
    return [lindex [locate $edit] 1]
}

proc line_read {key} {
    global source
    return [lindex $source($key) 1]
}

# Write a copy of the kit files with edits applied. {remove TAG} leaves
# out one file and {remove kit} the whole kit folder.
proc make_kit {edits} {
    global files fakeRoot text
    file delete -force $fakeRoot
    array set lines [array get text]
    set removed {}
    foreach edit $edits {
        if {[lindex $edit 0] eq "remove"} {
            lappend removed [lindex $edit 1]
            continue
        }
        lassign [locate $edit] tag line old new
        set row [lindex $lines($tag) $line-1]
        set at [string first $old $row]
        lset lines($tag) $line-1 [string replace $row $at [expr {$at + [string length $old] - 1}] $new]
    }
    if {"kit" in $removed} {
        file mkdir $fakeRoot
        return
    }
    foreach {tag path} $files {
        if {$tag in $removed} continue
        set target [file join $fakeRoot $path]
        file mkdir [file dirname $target]
        set channel [open $target w]
        puts -nonewline $channel [join $lines($tag) \n]
        close $channel
    }
}

proc fake {tag} {
    global files fakeRoot
    return [file join $fakeRoot [dict get $files $tag]]
}

# Check every key of the real kit
test techdata-keys {the kit gives exactly the known keys} -body {
    lsort [techdata::keys]
} -result [lsort [dict keys $known]]

foreach {key value} $known {
    test techdata-real-$key "real kit $key is $value" -body {
        read_values [list $key]
    } -match values -result [list $key $value]
}

# Check latch-up against the LU rule text
foreach {rule pattern keys} {
    LU.2 {"N-diff distance to P-tap must be < ([0-9.]+)um \(LU\.2\)"} {latchup latchup.ptap}
    LU.3 {"P-diff distance to N-tap must be < ([0-9.]+)um \(LU\.3\)"} {latchup latchup.ntap}
} {
    set distance "no single $rule message"
    set matches [lsearch -all -inline -regexp $text(tech) $pattern]
    if {[llength $matches] == 1} {
        regexp $pattern [lindex $matches 0] -> distance
    }
    test techdata-text-$rule "latch-up distance matches the $rule message ($distance um)" -body {
        read_values $keys
    } -match values -result [concat {*}[lmap key $keys {list $key $distance}]]
}

# Move each limit one step and read it back
set moves {
    grid 0.005 0.010 0.01
    li1.pitch_x {0.46 0.34} {0.465 0.34} 0.465
    li1.pitch_y {0.46 0.34} {0.46 0.345} 0.345
    li1.offset_x {0.23 0.17} {0.235 0.17} 0.235
    li1.offset_y {0.23 0.17} {0.23 0.175} 0.175
    li1.width 0.17 0.175 0.175
    met1.pitch 0.34 0.345 0.345
    met1.offset 0.17 0.175 0.175
    met1.width 0.14 0.145 0.145
    met2.pitch 0.46 0.465 0.465
    met2.offset 0.23 0.235 0.235
    met2.width 0.14 0.145 0.145
    mcon.width 0.17 0.175 0.175
    mcon.li1_enclosure {li 0  0} {li 5  0} 0.005
    mcon.li1_extension {li 0  0} {li 0  5} 0.005
    rule.diff/tap.3 { 270 } { 275 } 0.275
    rule.diff/tap.8 { 180 } { 185 } 0.185
    rule.diff/tap.9 { 340 } { 345 } 0.345
    rule.diff/tap.10 { 180 } { 185 } 0.185
    rule.diff/tap.11 { 130 } { 135 } 0.135
    rule.nwell.1 { 840 } { 845 } 0.845
    rule.nwell.2a { 1270 } { 1275 } 1.275
    rule.poly.1a { 150 } { 155 } 0.155
    rule.poly.2 { 210 } { 215 } 0.215
    rule.poly.4 {75 corner_ok} {80 corner_ok} 0.08
    rule.poly.7 { 250 } { 255 } 0.255
    rule.poly.8 { 130 } { 135 } 0.135
    rule.licon.1 { 170 } { 175 } 0.175
    rule.licon.2 { 170 } { 175 } 0.175
    rule.licon.5a { 40 } { 45 } 0.045
    rule.licon.5c { 60 } { 65 } 0.065
    rule.licon.7 { 120 } { 125 } 0.125
    rule.licon.8 { 50 } { 55 } 0.055
    rule.licon.8a { 80 } { 85 } 0.085
    rule.licon.11 { 55 } { 60 } 0.06
    rule.licon.14 { 190 } { 195 } 0.195
    rule.li.1 { 170 } { 175 } 0.175
    rule.li.3 { 170 } { 175 } 0.175
    rule.li.5 { 80 } { 85 } 0.085
    rule.li.6 { 56100 } { 56125 } 0.056125
    rule.met1.1 { 140 } { 145 } 0.145
    rule.met1.2 { 140 } { 145 } 0.145
    rule.met1.6 { 83000 } { 83025 } 0.083025
    rule.met2.2 { 140 } { 145 } 0.145
    rule.met3.2 { 300 } { 305 } 0.305
    rule.met4.2 { 300 } { 305 } 0.305
    rule.met5.2 { 1600 } { 1605 } 1.605
    rule.nsdm.1 (0.38, (0.385, 0.385
    rule.nsdm.2 (0.38, (0.385, 0.385
    rule.psdm.1 (0.38, (0.385, 0.385
    rule.psdm.2 (0.38, (0.385, 0.385
    rule.ct.2 (0.19, (0.195, 0.195
    rule.npc.1 (0.27, (0.275, 0.275
    rule.npc.2 (0.27, (0.275, 0.275
    rule.hvtp.2 (0.38, (0.385, 0.385
    rule.via.2 (0.17, (0.175, 0.175
    rule.via2.2 (0.2, (0.205, 0.205
    rule.via3.2 (0.2, (0.205, 0.205
    rule.via4.2 (0.8, (0.805, 0.805
    gds.nwell {64 20} {64 21} 64/21
    gds.diff {65 20} {65 21} 65/21
    gds.tap {65 44} {65 45} 65/45
    gds.psdm {94 20} {94 21} 94/21
    gds.nsdm {93 44} {93 45} 93/45
    gds.poly {66 20} {66 21} 66/21
    gds.licon {66 44} {66 45} 66/45
    gds.npc {95 20} {95 21} 95/21
    gds.li1 {67 20} {67 21} 67/21
    gds.li1.label {67 5} {67 6} 67/6
    gds.li1.pin {67 16} {67 17} 67/17
    gds.mcon {67 44} {67 45} 67/45
    gds.met1 {68 20} {68 21} 68/21
    gds.met1.label {68 5} {68 6} 68/6
    gds.marker {81 4} {81 3} 81/3
    gds.boundary {235 4} {235 5} 235/5
    gds.met1.pin {68 16} {68 17} 68/17
    gds.nwell.label {64 5} {64 6} 64/6
    gds.nwell.pin {64 16} {64 17} 64/17
    gds.pwell.label {64 59} {64 58} 64/58
    gds.pwell.pin {122 16} {122 17} 122/17
    gds.hvtp {78 44} {78 45} 78/45
    gds.via {68 44} {68 45} 68/45
    gds.met2 {69 20} {69 21} 69/21
    gds.via2 {69 44} {69 45} 69/45
    gds.met3 {70 20} {70 21} 70/21
    gds.via3 {70 44} {70 45} 70/45
    gds.met4 {71 20} {71 21} 71/21
    gds.via4 {71 44} {71 45} 71/45
    gds.met5 {72 20} {72 21} 72/21
    gds.diff.label {65 6} {65 7} 65/7
    gds.diff.pin {65 16} {65 17} 65/17
    gds.tap.label {65 5} {65 7} 65/7
    gds.poly.label {66 5} {66 6} 66/6
    gds.poly.pin {66 16} {66 17} 66/17
    gds.poly.short {66 15} {66 14} 66/14
    gds.met2.label {69 5} {69 6} 69/6
    gds.met2.pin {69 16} {69 17} 69/17
    gds.met3.label {70 5} {70 6} 70/6
    gds.met3.pin {70 16} {70 17} 70/17
    gds.met4.label {71 5} {71 6} 71/6
    gds.met4.pin {71 16} {71 17} 71/17
    gds.met5.label {72 5} {72 6} 72/6
    gds.met5.pin {72 16} {72 17} 72/17
    gds.diode {81 23} {81 24} 81/24
}
foreach {key old new value} $moves {
    test techdata-move-$key "$key moved to $value is read from the file" -body {
        make_kit [list [list $key $old $new]]
        techdata::load -pdk_root $fakeRoot
        read_values [list $key]
    } -match values -result [list $key $value]
}

test techdata-moves-cover {every number read from one line has a move} -body {
    set unmoved {}
    foreach key [dict keys $known] {
        if {$key ni {kit latchup latchup.ptap latchup.ntap} && ![dict exists $moves $key]} {
            lappend unmoved $key
        }
    }
    return $unmoved
} -result {}

# Edits that change derived values
set cases {
    both-reaches {{tech "templayer ptap_reach" "grow 840" "grow 845"} {tech "templayer ntap_reach" "grow 1270" "grow 1275"}}
        {latchup 15.005 latchup.ptap 15.005 latchup.ntap 15.005}
    contact-width {{tech "" "width psc/li 170" "width psc/li 180"} {tech "" "width nsc/li 170" "width nsc/li 180"}}
        {latchup 15.005 rule.licon.1 0.17}
    ptap-least {{tech "templayer ptap_reach" "grow 840" "grow 839"}}
        {latchup 14.999 latchup.ptap 14.999 latchup.ntap 15.0}
    ntap-least {{tech "templayer ntap_reach" "grow 1270" "grow 1269"}}
        {latchup 14.999 latchup.ptap 15.0 latchup.ntap 14.999}
    ptap-just-inside {{tech "templayer ptap_reach" "grow 840" "grow 844"}}
        {latchup 15.0 latchup.ptap 15.004 latchup.ntap 15.0}
    ntap-just-inside {{tech "templayer ntap_reach" "grow 1270" "grow 1274"}}
        {latchup 15.0 latchup.ptap 15.0 latchup.ntap 15.004}
    drc-scalefactor {{tech " style drc variants" "scalefactor 10" "scalefactor 20"}}
        {rule.poly.2 0.105 rule.li.6 0.014025 latchup 14.9575 grid 0.005}
    cif-scalefactor {{tech "style drc" "scalefactor 10  nanometers" "scalefactor 20  nanometers"}}
        {rule.poly.2 0.42 rule.li.6 0.2244 latchup 15.085}
    cif-unit {{tech "style drc" "scalefactor 10  nanometers" "scalefactor 100  angstroms"}}
        {rule.poly.2 0.21 latchup 1.5765}
    later-poly.2 {{tech "" "spacing xhrpoly,uhrpoly,xpc xhrpoly" " 210 " " 300 "}}
        {rule.poly.2 0.21}
    later-licon.11 {{tech "" "spacing ndc,pdc scnfet" " 50 " " 45 "}}
        {rule.licon.11 0.055}
    wiring-scalefactor {{tech "All wiring values" "scalefactor 10" "scalefactor 20"} {mcon.li1_enclosure "li 0  0" "li 10  0"}}
        {mcon.li1_enclosure 0.005 mcon.li1_extension 0 rule.li.3 0.17}
    li-surround-alone {{mcon.li1_enclosure "li 0  0" "li 5"}}
        {mcon.li1_enclosure 0.005 mcon.li1_extension 0}
}
foreach {name edits expected} $cases {
    test techdata-case-$name "$name gives $expected" -body {
        make_kit $edits
        techdata::load -pdk_root $fakeRoot
        read_values [dict keys $expected]
    } -match values -result $expected
}

test techdata-default-root {load without options reads PDK_ROOT} -body {
    techdata::load
    read_values {kit grid}
} -match values -result {kit sky130A grid 0.005}

test techdata-reload {each load starts from the files it reads} -body {
    make_kit {{grid 0.005 0.010}}
    techdata::load -pdk_root $fakeRoot
    techdata::load -pdk_root $realRoot
    read_values {grid}
} -match values -result {grid 0.005}

# Broken kits
proc quote {text} {
    return [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text]
}
set ptapGrow {tech "templayer ptap_reach" "grow 840" "grow 845"}
set ntapGrow {tech "templayer ntap_reach" "grow 1270" "grow 1275"}
set grown [line_of $ptapGrow]
set failures [list \
    missing-lef {{remove lef}} {} "techdata: missing file [quote [fake lef]]" \
    missing-tech {{remove tech}} {} "techdata: missing file [quote [fake tech]]" \
    missing-deck {{remove deck}} {} "techdata: missing file [quote [fake deck]]" \
    missing-kit {{remove kit}} {} "techdata: missing file [quote [file join $fakeRoot sky130A]]" \
    nokit {} {-kit nokit} "techdata: kit nokit is not supported (sky130A only)" \
    unknown-option {} {-colour red} "techdata: unknown option -colour *" \
    garbled-rule {{rule.poly.2 " 210 " " 2x0 "}} {} \
        "techdata: [quote [fake tech]]:[line_read rule.poly.2]: cannot read rule poly.2 from\
        \"spacing allpoly,polyfill allpoly,polyfill 2x0 touching_ok \"poly spacing < %d (poly.2)\"\"" \
    garbled-continued {{rule.diff/tap.3 " 270 " " 27o "}} {} \
        "techdata: [quote [fake tech]]:[line_read rule.diff/tap.3]: cannot read rule diff/tap.3 from *" \
    garbled-area {{rule.li.6 " 56100 " " 56.1 "}} {} \
        "techdata: [quote [fake tech]]:[line_read rule.li.6]: cannot read rule li.6 from *" \
    garbled-grid {{grid 0.005 0.0o5}} {} \
        "techdata: [quote [fake lef]]:[line_read grid]: cannot read MANUFACTURINGGRID from *" \
    garbled-pitch {{li1.pitch_x {0.46 0.34} 0.46}} {} \
        "techdata: [quote [fake lef]]:[line_read li1.pitch_x]: LAYER li1 PITCH needs 2 number(s)*" \
    garbled-width {{met1.width 0.14 0.1.4}} {} \
        "techdata: [quote [fake lef]]:[line_read met1.width]: cannot read met1 WIDTH from *" \
    garbled-grow [list [lreplace $ptapGrow end end "grow 8x0"]] {} \
        "techdata: [quote [fake tech]]:$grown: cannot read templayer ptap_reach step from \"grow 8x0\"" \
    shrink-in-reach [list [lreplace $ptapGrow end end "shrink 840"]] {} \
        "techdata: [quote [fake tech]]:$grown: cannot read templayer ptap_reach step from \"shrink 840\"" \
    garbled-unit {{tech "style drc" "nanometers" "furlongs"}} {} \
        "techdata: [quote [fake tech]]:[line_of {tech "style drc" "nanometers" ""}]: cannot read scalefactor from \"scalefactor 10  furlongs\"" \
    garbled-deck {{rule.nsdm.1 (0.38, (0.3x8,}} {} \
        "techdata: [quote [fake deck]]:[line_read rule.nsdm.1]: cannot read rule nsdm.1 from *" \
    missing-rule {{tech "" "(poly.1a)" "(poly.1b)"}} {} \
        "techdata: [quote [fake tech]]: rule poly.1a not found in the drc section" \
    missing-deck-rule {{deck "" {"ct.2"} {"ct.2b"}}} {} "techdata: [quote [fake deck]]: rule ct.2 not found" \
    garbled-hvtp {{rule.hvtp.2 (0.38, (0.3B,}} {} \
        "techdata: [quote [fake deck]]:[line_read rule.hvtp.2]: cannot read rule hvtp.2 from *" \
    missing-hvtp {{deck "" {"hvtp.2"} {"hvtp.2b"}}} {} "techdata: [quote [fake deck]]: rule hvtp.2 not found" \
    garbled-via4 {{rule.via4.2 (0.8, (O.8,}} {} \
        "techdata: [quote [fake deck]]:[line_read rule.via4.2]: cannot read rule via4.2 from *" \
    unread-via4 {{rule.via4.2 .polygons.output .merged.output}} {} \
        "techdata: [quote [fake deck]]:[line_read rule.via4.2]: cannot read rule via4.2 from *" \
    garbled-met5 {{rule.met5.2 " 1600 " " 16OO "}} {} \
        "techdata: [quote [fake tech]]:[line_read rule.met5.2]: cannot read rule met5.2 from *" \
    missing-met2 {{tech "" "(met2.2)" "(met2.2b)"}} {} \
        "techdata: [quote [fake tech]]: rule met2.2 not found in the drc section" \
    garbled-hvtp-calma {{gds.hvtp {78 44} {78 4y}}} {} \
        "techdata: [quote [fake tech]]:[line_read gds.hvtp]: cannot read \"calma 78 4y\"" \
    missing-hvtp-calma {{tech "layer HVTP" "calma" "gdsname"}} {} \
        "techdata: [quote [fake tech]]: layer HVTP has no single calma line in cifoutput style gdsii" \
    missing-layer {{lef "" "LAYER met2" "LAYER met9"} {lef "" "END met2" "END met9"}} {} \
        "techdata: [quote [fake lef]]: no LAYER met2" \
    missing-reach {{tech "" "templayer ntap_reach" "templayer ntap_range"}} {} \
        "techdata: [quote [fake tech]]: no templayer ntap_reach in cifoutput style drc" \
    missing-contact {{tech "" "width nsc/li 170" "width nsc/lx 170"}} {} \
        "techdata: [quote [fake tech]]: no width rule for nsc/li (licon.1) in the drc section" \
    garbled-calma {{gds.li1.label {67 5} {67 x5}}} {} \
        "techdata: [quote [fake tech]]:[line_read gds.li1.label]: cannot read \"calma 67 x5\"" \
    missing-calma {{gds.mcon "calma" "gdsname"}} {} \
        "techdata: [quote [fake tech]]: layer MCON has no single calma line in cifoutput style gdsii" \
    missing-gds-style {{tech "cifoutput" "style gdsii" "style gdsio"}} {} \
        "techdata: [quote [fake tech]]: no style gdsii in the cifoutput section" \
    missing-li-enclosure {{mcon.li1_enclosure "li 0  0 " ""}} {} \
        "techdata: [quote [fake tech]]:[line_read mcon.li1_enclosure]: contact mcon gives no li enclosure in\
        \"contact mcon 170 m1 30 60\"" \
    garbled-li-enclosure {{mcon.li1_enclosure "li 0  0" "li 0x  0"}} {} \
        "techdata: [quote [fake tech]]:[line_read mcon.li1_enclosure]: cannot read \"contact mcon 170 li 0x  0 m1 30 60\"" \
    negative-li-enclosure {{mcon.li1_enclosure "li 0  0" "li -5  0"}} {} \
        "techdata: [quote [fake tech]]:[line_read mcon.li1_enclosure]: cannot read *" \
    missing-wiring-contact {{mcon.li1_enclosure "contact mcon" "contact mcox"}} {} \
        "techdata: [quote [fake tech]]: no contact mcon in the wiring section" \
    missing-wiring-scalefactor {{tech "All wiring values" "scalefactor 10" "scalefactr 10"}} {} \
        "techdata: [quote [fake tech]]:*: wiring section has no scalefactor" \
    missing-wiring {{tech "Wiring tool definitions" "wiring" "wirring"}} {} \
        "techdata: [quote [fake tech]]: no wiring section" \
    ptap-one-step-over [list $ptapGrow] {} \
        "techdata: [quote [fake tech]]: latch-up reach of ptap_reach * differ by a grid step or more" \
    ntap-one-step-over [list $ntapGrow] {} \
        "techdata: [quote [fake tech]]: latch-up reach of ptap_reach * differ by a grid step or more" \
]
foreach {name edits options pattern} $failures {
    test techdata-fail-$name "$name stops the load" -body {
        make_kit $edits
        set code [catch {techdata::load -pdk_root $fakeRoot {*}$options} message]
        list $code $message [catch {techdata::get grid} after] $after
    } -match glob -result [list 1 $pattern 1 "techdata: cannot get grid, no kit is loaded*"]
}

test techdata-unknown-key {get of an unknown key fails} -body {
    techdata::load -pdk_root $realRoot
    techdata::get rule.poly.99
} -returnCodes error -result "techdata: unknown key rule.poly.99"

test techdata-unknown-source {source_of an unknown key fails} -body {
    techdata::source_of met7.pitch
} -returnCodes error -result "techdata: unknown key met7.pitch"

file delete -force $fakeRoot
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
