# Kit tech data

namespace eval techdata {
    variable values [dict create]
    variable sources [dict create]
    variable loaded 0

    # Rules read from the Magic tech file's drc style
    variable magicRules {
        diff/tap.3 diff/tap.8 diff/tap.9 diff/tap.10 diff/tap.11
        nwell.1 nwell.2a
        poly.1a poly.2 poly.4 poly.7 poly.8
        licon.1 licon.2 licon.5a licon.5c licon.7 licon.8 licon.8a licon.11 licon.14
        li.1 li.3 li.5 li.6
        met1.1 met1.2 met1.6 met2.2 met3.2 met4.2 met5.2
    }

    # Rules read from the KLayout deck
    variable klayoutRules {nsdm.1 nsdm.2 psdm.1 psdm.2 ct.2 npc.1 npc.2 hvtp.2 via.2 via2.2 via3.2 via4.2}

    # Routing layers and the count of numbers in their PITCH and OFFSET
    variable lefLayers {li1 2 met1 1 met2 1}

    # GDS layers read from the cifoutput gdsii style
    variable gdsLayers {
        nwell NWELL  diff DIFF  tap TAP  psdm PSDM  nsdm NSDM  poly POLY  licon CONT  npc NPC
        li1 LI  li1.label LITXT  li1.pin LIPIN  mcon MCON  met1 MET1  met1.label MET1TXT
        met1.pin MET1PIN  nwell.label WELLTXT  nwell.pin WELLPIN  pwell.label SUBTXT
        pwell.pin SUBPIN  marker STDCELL  boundary BOUND  hvtp HVTP  via VIA1  met2 MET2  via2 VIA2
        met3 MET3  via3 VIA3  met4 MET4  via4 VIA4  met5 MET5  diff.label DIFFTXT  diff.pin DIFFPIN
        tap.label TAPTXT  poly.label POLYTXT  poly.pin POLYPIN  poly.short POLYSHORT  met2.label MET2TXT
        met2.pin MET2PIN  met3.label MET3TXT  met3.pin MET3PIN  met4.label MET4TXT  met4.pin MET4PIN
        met5.label MET5TXT  met5.pin MET5PIN  diode DIODE
    }

    # Cut layers, whose WIDTH alone is read
    variable lefCuts {mcon}

    # Position of the limit in each Magic rule statement
    variable magicValueIndex {width 2 area 2 spacing 3 surround 3 overhang 3 extend 3}

    # Lengths of the units a cifoutput style can name, in nm
    variable cifUnits {centimicrons 10.0 nanometers 1.0 angstroms 0.1}
}

proc techdata::load {args} {
    variable values
    variable sources
    variable loaded
    global env

    set values [dict create]
    set sources [dict create]
    set loaded 0

    # Read options
    if {[llength $args] % 2} {
        error "techdata: option [lindex $args end] has no value"
    }
    set kit sky130A
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    foreach {option value} $args {
        switch -- $option {
            -pdk_root { set root $value }
            -kit { set kit $value }
            default { error "techdata: unknown option $option (use -pdk_root DIR -kit NAME)" }
        }
    }
    if {$kit ne "sky130A"} {
        error "techdata: kit $kit is not supported (sky130A only)"
    }
    if {$root eq ""} {
        error "techdata: PDK_ROOT is not set and no -pdk_root was given"
    }

    # Find the kit files
    set kitDir [file join $root $kit]
    if {![file isdirectory $kitDir]} {
        error "techdata: missing file $kitDir"
    }
    set lef [file join $kitDir libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set tech [file join $kitDir libs.tech magic $kit.tech]
    set deck [file join $kitDir libs.tech klayout drc ${kit}_mr.drc]
    foreach path [list $lef $tech $deck] {
        if {![file isfile $path]} {
            error "techdata: missing file $path"
        }
    }

    read_lef $lef
    read_magic $tech $kit
    read_klayout $deck
    set loaded 1
    return
}

proc techdata::get {key} {
    variable values
    variable loaded
    if {!$loaded} {
        error "techdata: cannot get $key, no kit is loaded (call techdata::load first)"
    }
    if {![dict exists $values $key]} {
        error "techdata: unknown key $key"
    }
    return [dict get $values $key]
}

proc techdata::source_of {key} {
    variable sources
    get $key
    return [dict get $sources $key]
}

proc techdata::keys {} {
    variable values
    variable loaded
    if {!$loaded} {
        error "techdata: no kit is loaded (call techdata::load first)"
    }
    return [dict keys $values]
}

proc techdata::put {key value path line} {
    variable values
    variable sources
    dict set values $key $value
    dict set sources $key $path:$line
}

proc techdata::fail {path line message} {
    if {$line eq ""} {
        error "techdata: $path: $message"
    }
    error "techdata: $path:$line: $message"
}

proc techdata::read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail $path "" "cannot open ($channel)"
    }
    set text [read $channel]
    close $channel
    return [split [string map [list \r ""] $text] \n]
}

# Check one number and give it as a double
proc techdata::positive {token path line what} {
    if {![string is double -strict $token] || $token <= 0} {
        fail $path $line "cannot read $what from \"$token\""
    }
    return [expr {double($token)}]
}

proc techdata::read_lef {path} {
    variable lefLayers
    variable lefCuts

    # Collect grid and layer statements
    set grid {}
    set layer ""
    set statement {}
    set layerStatements [dict create]
    set number 0
    foreach text [read_lines $path] {
        incr number
        set tokens {}
        foreach token [regexp -all -inline {"[^"]*"|#.*|;|[^\s;"#]+} $text] {
            if {[string index $token 0] eq "#"} break
            lappend tokens $token
        }
        if {![llength $tokens]} continue

        if {$layer eq ""} {
            set first [lindex $tokens 0]
            if {$first eq "LAYER" && [llength $tokens] == 2} {
                set layer [lindex $tokens 1]
                set statement {}
            } elseif {$first eq "MANUFACTURINGGRID" && $grid eq ""} {
                if {[llength $tokens] != 3 || [lindex $tokens 2] ne ";"} {
                    fail $path $number "cannot read MANUFACTURINGGRID from \"[string trim $text]\""
                }
                set grid [positive [lindex $tokens 1] $path $number MANUFACTURINGGRID]
                set gridLine $number
            }
            continue
        }

        if {![llength $statement] && $tokens eq [list END $layer]} {
            set layer ""
            continue
        }
        foreach token $tokens {
            if {$token ne ";"} {
                if {![llength $statement]} {
                    set start $number
                }
                lappend statement $token
                continue
            }
            set keyword [lindex $statement 0]
            if {![dict exists $layerStatements $layer $keyword]} {
                dict set layerStatements $layer $keyword [list [lrange $statement 1 end] $start]
            }
            set statement {}
        }
    }

    # Store the grid
    if {$grid eq ""} {
        fail $path "" "no MANUFACTURINGGRID statement"
    }
    put grid $grid $path $gridLine

    # Store pitch, offset and width of each routing layer
    foreach {name count} $lefLayers {
        if {![dict exists $layerStatements $name]} {
            fail $path "" "no LAYER $name"
        }
        foreach {keyword wanted} [list PITCH $count OFFSET $count WIDTH 1] {
            if {![dict exists $layerStatements $name $keyword]} {
                fail $path "" "LAYER $name has no $keyword statement"
            }
            lassign [dict get $layerStatements $name $keyword] numbers line
            if {[llength $numbers] != $wanted} {
                fail $path $line "LAYER $name $keyword needs $wanted number(s), found \"$numbers\""
            }
            set field [string tolower $keyword]
            if {$wanted == 1} {
                put $name.$field [positive $numbers $path $line "$name $keyword"] $path $line
                continue
            }
            foreach axis {x y} token $numbers {
                put $name.${field}_$axis [positive $token $path $line "$name $keyword"] $path $line
            }
        }
    }

    # Store the width of each cut layer
    foreach name $lefCuts {
        if {![dict exists $layerStatements $name WIDTH]} {
            fail $path "" "LAYER $name has no WIDTH statement"
        }
        lassign [dict get $layerStatements $name WIDTH] numbers line
        if {[llength $numbers] != 1} {
            fail $path $line "LAYER $name WIDTH needs 1 number(s), found \"$numbers\""
        }
        put $name.width [positive $numbers $path $line "$name WIDTH"] $path $line
    }
}

# Split a section of the tech file into styles
proc techdata::styles {lines first last} {
    set styles [dict create]
    set name ""
    for {set index $first} {$index <= $last} {incr index} {
        if {$index < $last && ![regexp {^\s*style\s+(\S+)} [lindex $lines $index] -> found]} continue
        if {$name ne "" && ![dict exists $styles $name]} {
            dict set styles $name [list $begin $index]
        }
        if {$index < $last} {
            set name $found
            set begin [expr {$index + 1}]
        }
    }
    return $styles
}

proc techdata::read_magic {path kit} {
    variable values
    variable magicRules
    variable magicValueIndex
    variable cifUnits

    set lines [read_lines $path]

    # Find the sections
    set sections [dict create]
    set section ""
    set index 0
    foreach text $lines {
        set trimmed [string trim $text]
        if {$section eq ""} {
            if {$trimmed ne "" && [string index $trimmed 0] ne "#"} {
                set section [lindex [split $trimmed] 0]
                set start [expr {$index + 1}]
            }
        } elseif {$trimmed eq "end"} {
            if {![dict exists $sections $section]} {
                dict set sections $section [list $start $index]
            }
            set section ""
        }
        incr index
    }
    foreach name {tech cifoutput drc wiring} {
        if {![dict exists $sections $name]} {
            fail $path "" "no $name section"
        }
    }

    # Check the tech name against the kit
    lassign [dict get $sections tech] first last
    set techName ""
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $words] == 1 && [string index $words 0] ne "#"} {
            set techName [lindex $words 0]
            break
        }
    }
    if {$techName ne $kit} {
        fail $path [expr {$index + 1}] "tech name \"$techName\" is not the kit $kit"
    }
    put kit $kit $path [expr {$index + 1}]

    # Read the length unit of the cifoutput drc style
    set cifStyles [styles $lines {*}[dict get $sections cifoutput]]
    if {![dict exists $cifStyles drc]} {
        fail $path "" "no style drc in the cifoutput section"
    }
    lassign [dict get $cifStyles drc] first last
    set cifUnit ""
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lindex $words 0] ne "scalefactor"} continue
        set line [expr {$index + 1}]
        set unit [expr {[llength $words] == 3 ? [lindex $words 2] : "centimicrons"}]
        set scale [lindex $words 1]
        if {[llength $words] ni {2 3} || ![string is integer -strict $scale] || $scale <= 0
                || ![dict exists $cifUnits $unit]} {
            fail $path $line "cannot read scalefactor from \"[string trim [lindex $lines $index]]\""
        }
        set cifUnit [dict get $cifUnits $unit]
        set lambda [expr {$scale * $cifUnit}]
        break
    }
    if {$cifUnit eq ""} {
        fail $path $first "cifoutput style drc has no scalefactor"
    }

    read_gds_layers $path $lines {*}[styles $lines {*}[dict get $sections cifoutput]]

    # Add up the grow steps of the tap reach layers
    foreach layer {ptap_reach ntap_reach} {
        set start ""
        set total 0
        set steps 0
        for {set index $first} {$index < $last} {incr index} {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            set operator [lindex $words 0]
            if {$start eq ""} {
                if {$operator eq "templayer" && [lindex $words 1] eq $layer} {
                    set start [expr {$index + 1}]
                }
                continue
            }
            if {$operator in {templayer layer style}} break
            if {$operator eq "" || [string index $operator 0] eq "#" || $operator in {and and-not or}} continue
            if {$operator ne "grow" || [llength $words] != 2 || ![string is integer -strict [lindex $words 1]]
                    || [lindex $words 1] <= 0} {
                fail $path [expr {$index + 1}] "cannot read templayer $layer step from \"[string trim [lindex $lines $index]]\""
            }
            set total [expr {$total + [lindex $words 1]}]
            incr steps
        }
        if {$start eq ""} {
            fail $path "" "no templayer $layer in cifoutput style drc"
        }
        if {!$steps} {
            fail $path $start "templayer $layer has no grow step"
        }
        set reach($layer) [expr {$total * $cifUnit}]
        set reachLine($layer) $start
    }

    # Read the drc style scale. Distances in the drc style are in lambda
    # divided by its scalefactor, and lambda is the cifoutput scalefactor in
    # that style's unit.
    set drcStyles [styles $lines {*}[dict get $sections drc]]
    if {![dict exists $drcStyles drc]} {
        fail $path "" "no style drc in the drc section"
    }
    lassign [dict get $drcStyles drc] first last
    set drcUnit ""
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lindex $words 0] ne "scalefactor"} continue
        if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]] || [lindex $words 1] <= 0} {
            fail $path [expr {$index + 1}] "cannot read scalefactor from \"[string trim [lindex $lines $index]]\""
        }
        set drcUnit [expr {$lambda / [lindex $words 1]}]
        break
    }
    if {$drcUnit eq ""} {
        fail $path $first "drc style drc has no scalefactor"
    }

    # Read the rules. The first statement of each rule name in file order is
    # kept. Some names label several statements (poly.2 also spaces precision
    # resistors, licon.11 also covers standard-cell and SRAM gates), and in
    # this kit the first one is the plain logic rule.
    set found [dict create]
    set contacts [dict create]
    set index $first
    while {$index < $last} {
        set text [lindex $lines $index]
        set start [expr {$index + 1}]
        incr index
        if {[string index [string trim $text] 0] eq "#"} continue
        set offsets [list 0]
        while {[regexp {\\\s*$} $text] && $index < $last} {
            regsub {\\\s*$} $text " " text
            lappend offsets [string length $text]
            append text [lindex $lines $index]
            incr index
        }
        if {![regexp {"([^"]*)"\s*$} $text -> message]
                || ![regexp {\(([^()]*)\)\s*$} $message -> name]} continue

        set tokens [regexp -all -inline -indices {"[^"]*"|\S+} $text]
        set keyword [string range $text {*}[lindex $tokens 0]]
        set layers [string range $text {*}[lindex $tokens 1]]
        set isContact [expr {$keyword eq "width" && $name eq "licon.1" && $layers in {psc/li nsc/li}
                             && ![dict exists $contacts $layers]}]
        if {!$isContact && ($name ni $magicRules || [dict exists $found $name])} continue

        set statement [string trim [regsub -all {\s+} $text " "]]
        set value ""
        set line $start
        if {[dict exists $magicValueIndex $keyword]} {
            set position [lindex $tokens [dict get $magicValueIndex $keyword]]
            set value [string range $text {*}$position]
            foreach offset [lrange $offsets 1 end] {
                if {$offset <= [lindex $position 0]} {
                    incr line
                }
            }
        }
        if {![string is integer -strict $value] || $value <= 0} {
            fail $path $line "cannot read rule $name from \"$statement\""
        }
        if {$isContact} {
            dict set contacts $layers [expr {$value * $drcUnit}]
            continue
        }
        if {$keyword eq "area"} {
            set um [expr {$value * $drcUnit * $drcUnit / 1e6}]
        } else {
            set um [expr {$value * $drcUnit / 1000.0}]
        }
        put rule.$name $um $path $line
        dict set found $name 1
    }
    foreach name $magicRules {
        if {![dict exists $found $name]} {
            fail $path "" "rule $name not found in the drc section"
        }
    }

    read_wiring $path $lines {*}[dict get $sections wiring] $lambda

    # Measure latch-up reach from the tap contact's centre. Magic grows the
    # reach from the contact's edge, while LU.2 and LU.3 are stated from its
    # centre, so half the contact width is added.
    foreach {layer contact key} {ptap_reach psc/li latchup.ptap ntap_reach nsc/li latchup.ntap} {
        if {![dict exists $contacts $contact]} {
            fail $path "" "no width rule for $contact (licon.1) in the drc section"
        }
        set width [dict get $contacts $contact]
        put $key [expr {($reach($layer) + $width / 2.0) / 1000.0}] $path $reachLine($layer)
    }
    set ptap [dict get $values latchup.ptap]
    set ntap [dict get $values latchup.ntap]
    set grid [dict get $values grid]
    if {abs($ptap - $ntap) >= $grid * (1.0 - 1e-9)} {
        fail $path "" "latch-up reach of ptap_reach (line $reachLine(ptap_reach), $ptap um)\
                and ntap_reach (line $reachLine(ntap_reach), $ntap um) differ by a grid step or more"
    }

    # Keep the shorter reach, which satisfies both rules
    if {$ptap <= $ntap} {
        put latchup $ptap $path $reachLine(ptap_reach)
    } else {
        put latchup $ntap $path $reachLine(ntap_reach)
    }
}

# Read li1 around mcon from the wiring section's contact line
#
# The drc section has no li1 enclosure rule for mcon, because Magic's mcon
# type carries its own li1. The wiring line gives the surround on every side
# and the extension on two opposite sides, as "contact mcon SIZE li S E ...".
proc techdata::read_wiring {path lines first last lambda} {
    set unit ""
    set contact ""
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set line [expr {$index + 1}]
        switch -- [lindex $words 0] {
            scalefactor {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]] || [lindex $words 1] <= 0} {
                    fail $path $line "cannot read scalefactor from \"[string trim [lindex $lines $index]]\""
                }
                set unit [expr {$lambda / [lindex $words 1]}]
            }
            contact {
                if {[lindex $words 1] eq "mcon" && $contact eq ""} {
                    set contact [list $line [lrange $words 3 end] [string trim [lindex $lines $index]]]
                }
            }
        }
    }
    if {$unit eq ""} {
        fail $path $first "wiring section has no scalefactor"
    }
    if {$contact eq ""} {
        fail $path "" "no contact mcon in the wiring section"
    }
    lassign $contact line words text

    # Split the layers, each followed by one or two numbers
    set layers [dict create]
    set layer ""
    foreach word $words {
        if {[string is integer -strict $word]} {
            if {$layer eq "" || [llength [dict get $layers $layer]] == 2 || $word < 0} {
                fail $path $line "cannot read \"$text\""
            }
            dict lappend layers $layer $word
        } elseif {[string is alnum -strict $word] && ![dict exists $layers $word]} {
            set layer $word
            dict set layers $layer {}
        } else {
            fail $path $line "cannot read \"$text\""
        }
    }
    set found [lsearch -inline -exact [dict keys $layers] li]
    if {$found eq ""} {
        fail $path $line "contact mcon gives no li enclosure in \"$text\""
    }
    set numbers [dict get $layers $found]
    if {[llength $numbers] == 0} {
        fail $path $line "cannot read \"$text\""
    }
    lassign $numbers surround extension
    if {$extension eq ""} {
        set extension 0
    }
    put mcon.li1_enclosure [expr {$surround * $unit / 1000.0}] $path $line
    put mcon.li1_extension [expr {$extension * $unit / 1000.0}] $path $line
}

# Read the GDS layer and datatype of each layer the checks use
proc techdata::read_gds_layers {path lines args} {
    variable gdsLayers
    set styles [dict create {*}$args]
    if {![dict exists $styles gdsii]} {
        fail $path "" "no style gdsii in the cifoutput section"
    }
    lassign [dict get $styles gdsii] first last

    # Collect the calma lines under each layer, first definition only
    set calma [dict create]
    set current ""
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        switch -- [lindex $words 0] {
            layer {
                set current [lindex $words 1]
                if {[dict exists $calma $current]} {
                    set current ""
                }
                if {$current ne ""} {
                    dict set calma $current {}
                }
            }
            calma {
                if {$current eq ""} continue
                set line [expr {$index + 1}]
                lassign [lrange $words 1 2] number type
                if {[llength $words] != 3 || ![string is integer -strict $number] || ![string is integer -strict $type]} {
                    fail $path $line "cannot read \"[string trim [lindex $lines $index]]\""
                }
                dict lappend calma $current [list $number/$type $line]
            }
        }
    }
    foreach {key name} $gdsLayers {
        if {![dict exists $calma $name] || [llength [dict get $calma $name]] != 1} {
            fail $path "" "layer $name has no single calma line in cifoutput style gdsii"
        }
        lassign [lindex [dict get $calma $name] 0] layer line
        put gds.$key $layer $path $line
    }
}

proc techdata::read_klayout {path} {
    variable klayoutRules

    # Read the first output of each rule
    set found [dict create]
    set number 0
    foreach text [read_lines $path] {
        incr number
        if {[string index [string trim $text] 0] eq "#"
                || ![regexp {\.output\(\s*"([^"]+)"} $text -> name]
                || $name ni $klayoutRules || [dict exists $found $name]} continue
        if {![regexp {\.(space|width|separation|notch|isolated)\(([^()]*)\)(?:\.polygons)?\s*\.output\(} $text -> check arguments]} {
            fail $path $number "cannot read rule $name from \"[string trim $text]\""
        }
        set token [string trim [lindex [split $arguments ,] 0]]
        if {![string is double -strict $token] || $token <= 0} {
            fail $path $number "cannot read rule $name from \"[string trim $text]\""
        }
        put rule.$name [expr {double($token)}] $path $number
        dict set found $name 1
    }
    foreach name $klayoutRules {
        if {![dict exists $found $name]} {
            fail $path "" "rule $name not found"
        }
    }
}
