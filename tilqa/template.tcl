# Tilqa 12-track template

namespace eval template {
    variable value
    array set value {}
    variable why
    array set why {}
}

# Read the kit reader from beside this file, unless the caller already has it,
# so that a copy of the template can live beside another library
if {[namespace which -command ::techdata::load] eq ""} {
    source [file join [file dirname [info script]] techdata.tcl]
}

# Round up to the manufacturing grid
proc template::ceil_grid {x} {
    set grid [techdata::get grid]
    set steps [expr {$x / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        set whole [expr {int(ceil($steps))}]
    }
    return [clean [expr {$whole * $grid}]]
}

proc template::on_grid {x} {
    set steps [expr {$x / [techdata::get grid]}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Print a length without trailing zeros
proc template::clean {number} {
    if {![string is double -strict $number] || [string is integer -strict $number]} {
        return $number
    }
    set text [string trimright [format %.4f $number] 0]
    return [string trimright $text .]
}

proc template::set_value {key number reason} {
    variable value
    variable why
    set value($key) [clean $number]
    set why($key) $reason
}

proc template::get {key} {
    variable value
    if {![info exists value($key)]} {
        error "template: no value '$key' in the tilqa12t template"
    }
    return $value($key)
}

proc template::reason {key} {
    variable why
    get $key
    return $why($key)
}

proc template::keys {{pattern *}} {
    variable value
    return [lsort [array names value $pattern]]
}

# Layers the edges check passes over, each {name gds reason}
proc template::unjudged {} {
    variable unjudged
    if {![info exists unjudged]} {
        error "template: no template is loaded"
    }
    return $unjudged
}

# Add a layer to pass over, by tech-data key or by GDS number
proc template::unjudge {name source reason} {
    variable unjudged
    if {[string match gds.* $source]} {
        set source [techdata::get $source]
    } elseif {![regexp {^\d+/\d+$} $source]} {
        error "template: layer $name has no GDS number ('$source')"
    }
    lappend unjudged [list $name $source $reason]
}

# Read the kit and fix every value
proc template::load {args} {
    variable value
    variable why
    variable unjudged
    array unset value
    array unset why
    set unjudged {}
    techdata::load {*}$args

    # Site and tracks
    set_value site.name tilqa12t "own site of the library, which every cell's LEF SITE must name"
    set_value site.width 0.46 "one vertical li1 and met2 pitch of the kit's tech LEF"
    set_value tracks 12 "twelve horizontal pitches per row"
    set_value track.pitch_y [techdata::get li1.pitch_y] "li1 and met1 pitch of the kit's tech LEF"
    set_value track.offset_y [techdata::get li1.offset_y] "li1 and met1 offset of the kit's tech LEF"
    set_value track.pitch_x [techdata::get li1.pitch_x] "li1 and met2 pitch of the kit's tech LEF"
    set_value track.offset_x [techdata::get li1.offset_x] "li1 and met2 offset of the kit's tech LEF"
    set_value site.height [format %.4f [expr {$value(tracks) * $value(track.pitch_y)}]] \
        "twelve pitches of 0.34 um"
    set_value grid [techdata::get grid] "MANUFACTURINGGRID of the kit's tech LEF"

    # Rails
    set_value rail.met1_width 0.48 "met1 rail, centred on the cell's top and bottom edges"
    set_value rail.li1_width [techdata::get li1.width] "li1 rail under the met1 rail, at the li1 minimum width"
    set_value rail.contact_pitch $value(site.width) "one mcon on every vertical track of each rail, a drawing value that no Tilqa check reads"

    # Wells, frozen by the release-1 cells
    set_value nwell.y1 1.91 \
        "leaves ndiff up to 1.57 um (diff/tap.9) and pdiff from 2.09 um (diff/tap.8), so the p side gets 1.5 times the n side's height"
    set_value nwell.y2 [format %.4f [expr {$value(site.height) + 0.19}]] \
        "0.19 um past the VPWR edge, so flipped rows' wells overlap by 0.38 um"
    set_value nwell.overhang 0.19 \
        "0.19 um past each side edge, so abutted wells overlap and a pdiff half of diff/tap.3 from the edge is enclosed by 0.325 um"

    # Implant bands of logic cells
    set_value logic.nsdm.y1 0.0 "from the VGND rail centre"
    set_value logic.nsdm.y2 $value(nwell.y1) "meets psdm at the n-well edge"
    set_value logic.psdm.y1 $value(nwell.y1) "meets nsdm at the n-well edge"
    set_value logic.psdm.y2 $value(site.height) "to the VPWR rail centre"

    # Implant patches of tap cells
    set implant_space [expr {max([techdata::get rule.nsdm.1], [techdata::get rule.psdm.1])}]
    set implant_width [expr {max([techdata::get rule.nsdm.2], [techdata::get rule.psdm.2])}]
    set_value tap.nsdm_strip.y1 0.0 "from the VGND rail centre"
    set_value tap.nsdm_strip.y2 $implant_width \
        "nsdm along the VGND rail at its minimum width, so the taps of two rows never meet corner to corner"
    set_value tap.psdm.y1 $value(tap.nsdm_strip.y2) "meets the nsdm strip"
    set_value tap.psdm.y2 [format %.4f [expr {$value(nwell.y1) - $implant_space}]] \
        "keeps nsdm.1 and psdm.1 (0.38 um) to a neighbour's psdm band"
    set_value tap.nsdm.y1 [format %.4f [expr {$value(nwell.y1) + $implant_space}]] \
        "keeps 0.38 um to a neighbour's nsdm band"
    set_value tap.nsdm.y2 [format %.4f [expr {$value(site.height) - $implant_width}]] "meets the psdm strip"
    set_value tap.psdm_strip.y1 $value(tap.nsdm.y2) "meets the nsdm patch"
    set_value tap.psdm_strip.y2 $value(site.height) \
        "psdm along the VPWR rail at its minimum width, for the same reason as the nsdm strip"

    # Devices and marker
    set_value device.min_width 0.42 "a narrower standard-cell nfet extracts as special_nfet_01v8, a drawing value that no Tilqa check reads"
    set_value marker.layer 81/4 "areaid.standardc over the boundary, which must be the kit's STDCELL layer"

    # Pins and access
    set_value pin.layer li1 "signal pins on li1 at track crossings"
    set_value pin.access_count 2 "free track crossings each signal pin must reach"
    set_value access.pad_x 0.37 "met1 pad along the track, 0.0851 um^2 against met1.6's 0.083"
    set_value access.pad_y 0.23 "a taller pad comes under 0.14 um (met1.2) from the rails at tracks 1 and 10"

    # Side-edge keep-outs, half of each spacing rule rounded up
    foreach {layer rule} {
        diff diff/tap.3  poly poly.2  licon licon.2  npc npc.2  li1 li.3  mcon ct.2  met1 met1.2
        nwell nwell.2a  nsdm nsdm.1  psdm psdm.1  hvtp hvtp.2  via via.2  met2 met2.2  via2 via2.2
        met3 met3.2  via3 via3.2  met4 met4.2  via4 via4.2  met5 met5.2
    } {
        set half [ceil_grid [expr {[techdata::get rule.$rule] / 2.0}]]
        set_value keepout.$layer $half "half of $rule ([techdata::get rule.$rule] um), rounded up to the grid"
    }

    # Layers with no rule across a side edge
    unjudge pr_boundary gds.boundary "placement boundary that Magic writes over the abutment box, which no rule spaces"
    unjudge boundary 236/0 "cell boundary in the kit's own GDS, which no rule spaces"
    unjudge text 83/44 "free text (text.drawing), which no rule spaces"
    unjudge diode gds.diode "marks a diode for extraction over diffusion, which keeps its own keep-out"
    unjudge poly.short gds.poly.short "marks a poly resistor for extraction over poly, which keeps its own keep-out"
    unjudge met5.short 72/15 "marks met5 for extraction over met5, which keeps its own keep-out"
    foreach layer {nwell pwell diff tap poly li1 met1 met2 met3 met4 met5} {
        unjudge $layer.label gds.$layer.label "label text on $layer, which no rule spaces"
    }
    foreach layer {nwell diff poly li1 met1 met2 met3 met4 met5} {
        unjudge $layer.pin gds.$layer.pin "pin purpose over drawn $layer, which keeps its own keep-out"
    }
    unjudge pwell.pin gds.pwell.pin "pin purpose of the substrate, which has no drawn layer"

    # Tap pitch from the latch-up reach
    set reach [techdata::get latchup]
    set pitch [expr {int(floor(2.0 * $reach / $value(site.width) + 1e-9))}]
    set_value tap.pitch_sites $pitch \
        "largest tap spacing in sites that keeps every diffusion within $reach um of a tap contact centre (LU.2, LU.3)"

    check
}

# Check that the template's numbers agree with the kit
proc template::check {} {
    variable value
    foreach key [keys] {
        set number $value($key)
        if {![string is double -strict $number] || $key in {tracks tap.pitch_sites}} {
            continue
        }
        if {![on_grid $number]} {
            error "template: $key = $number is off the [techdata::get grid] um manufacturing grid"
        }
    }
    foreach key {site.width site.height} {
        if {![on_grid [expr {$value($key) / 2.0}]]} {
            error "template: half of $key is off the manufacturing grid, so the site cannot be mirrored"
        }
    }
    if {abs($value(site.width) - $value(track.pitch_x)) > 1e-9} {
        error "template: site width $value(site.width) um differs from the kit's vertical pitch $value(track.pitch_x) um"
    }
    if {$value(tap.pitch_sites) < 2} {
        error "template: latch-up reach [techdata::get latchup] um leaves no room between taps"
    }
    if {$value(marker.layer) ne [techdata::get gds.marker]} {
        error "template: marker.layer $value(marker.layer) differs from the kit's areaid.standardc layer\
            [techdata::get gds.marker] (STDCELL at [techdata::source_of gds.marker])"
    }
    set pad_area [expr {$value(access.pad_x) * $value(access.pad_y)}]
    if {$pad_area < [techdata::get rule.met1.6] - 1e-9} {
        error "template: access pad area $pad_area um^2 is under met1.6"
    }
}

# Track positions in a cell of the given sites
proc template::tracks_x {sites} {
    set positions {}
    for {set i 0} {$i < $sites} {incr i} {
        lappend positions [clean [expr {[get track.offset_x] + $i * [get track.pitch_x]}]]
    }
    return $positions
}

proc template::tracks_y {} {
    set positions {}
    for {set j 0} {$j < [get tracks]} {incr j} {
        lappend positions [clean [expr {[get track.offset_y] + $j * [get track.pitch_y]}]]
    }
    return $positions
}

# Edge profile of a cell class
#
# Each entry is {layer y1 y2 overhang}: the shape spans the cell's whole
# width plus the overhang at each side edge.
proc template::profile {class} {
    set height [get site.height]
    set met1 [expr {[get rail.met1_width] / 2.0}]
    set li1 [expr {[get rail.li1_width] / 2.0}]
    set shapes [list \
        [list met1 [expr {-$met1}] $met1 0] \
        [list met1 [expr {$height - $met1}] [expr {$height + $met1}] 0] \
        [list li1 [expr {-$li1}] $li1 0] \
        [list li1 [expr {$height - $li1}] [expr {$height + $li1}] 0] \
        [list nwell [get nwell.y1] [get nwell.y2] [get nwell.overhang]] \
        [list marker 0 $height 0]]
    switch -- $class {
        logic {
            lappend shapes [list nsdm [get logic.nsdm.y1] [get logic.nsdm.y2] 0]
            lappend shapes [list psdm [get logic.psdm.y1] [get logic.psdm.y2] 0]
        }
        tap {
            lappend shapes [list nsdm [get tap.nsdm_strip.y1] [get tap.nsdm_strip.y2] 0]
            lappend shapes [list psdm [get tap.psdm.y1] [get tap.psdm.y2] 0]
            lappend shapes [list nsdm [get tap.nsdm.y1] [get tap.nsdm.y2] 0]
            lappend shapes [list psdm [get tap.psdm_strip.y1] [get tap.psdm_strip.y2] 0]
        }
        default {
            error "template: no edge profile for cell class '$class' (logic or tap)"
        }
    }
    set result {}
    foreach shape $shapes {
        lassign $shape layer y1 y2 overhang
        lappend result [list $layer [clean $y1] [clean $y2] [clean $overhang]]
    }
    return $result
}
