# Cell datasheets

set datasheet_folder [file dirname [file normalize [info script]]]
source [file join $datasheet_folder char.tcl]
source [file join $datasheet_folder libread.tcl]
source [file join $datasheet_folder .. tilqa lef.tcl]

namespace eval sheet {
    # Cells, the kit cell each is set beside, and what it is
    variable cells {
        inv_1 {
            kit sky130_fd_sc_hd__inv_1
            about "inv_1 is the library's inverter."
        }
        buf_2 {
            kit sky130_fd_sc_hd__buf_2
            about "buf_2 is a non-inverting buffer whose output stage is twice as wide as inv_1's."
        }
        conb_1 {
            kit sky130_fd_sc_hd__conb_1
            about "conb_1 is a tie cell. HI is held at 1 and LO at 0, each through a transistor of a cross-coupled pair rather than by a direct connection to a rail."
        }
        maj3_1 {
            kit sky130_fd_sc_hd__maj3_1
            about "maj3_1 gives the majority of its three inputs and serves as the voter of the hardened library."
        }
        celem2k_1 {
            kit ""
            about "celem2k_1 is a two-input C-element with a weak keeper. Y follows A and B when they agree and keeps its value while they differ."
        }
        tgff_1 {
            kit sky130_fd_sc_hd__dfxtp_1
            about "tgff_1 is a D flip-flop that takes D at the rising edge of CLK. Its master and slave latches are inverter loops closed by clocked transmission gates, and a third transmission gate joins them. It buffers its own clock, so CLK drives one gate pair."
        }
        tap_1 {
            kit sky130_fd_sc_hd__tapvpwrvgnd_1
            about "tap_1 ties the n-well to VPWR and the substrate to VGND through its own taps, and it also serves as the end cap of a row."
            no_liberty "it has no logic and no signal pin"
        }
        fill_1 {
            kit sky130_fd_sc_hd__fill_1
            about "fill_1 carries the rails and wells across a gap of one site. It contains no device."
            no_liberty "it has no logic and no signal pin"
        }
        fill_2 {
            kit sky130_fd_sc_hd__fill_2
            about "fill_2 carries the rails and wells across a gap of two sites. It contains no device."
            no_liberty "it has no logic and no signal pin"
        }
    }

    # A cell with no counterpart is read at this kit cell's point
    variable point_cell sky130_fd_sc_hd__inv_1

    variable corners {tt ss}
    variable ours {tt tilqa_tt_025C_1v80 ss tilqa_ss_100C_1v60}
    variable kit {tt sky130_fd_sc_hd__tt_025C_1v80 ss sky130_fd_sc_hd__ss_100C_1v60}
    variable kit_folder sky130A/libs.ref/sky130_fd_sc_hd
    variable site tilqa12t
    variable picture_width 400
}

# Read a site's width from a site LEF
proc sheet::site_width {path name} {
    set inside 0
    foreach statement [lef::statements $path] {
        lassign $statement line tokens
        if {[lindex $tokens 0] eq "SITE" && [lindex $tokens 1] eq $name} {
            set inside 1
        } elseif {$inside && [lindex $tokens 0] eq "END"} {
            break
        } elseif {$inside && [lindex $tokens 0] eq "SIZE"} {
            if {[llength $tokens] != 4 || [lindex $tokens 2] ne "BY"} {
                lef::fail $path $line "SIZE must read 'SIZE w BY h'"
            }
            return [lef::number $path $line [lindex $tokens 1]]
        }
    }
    error "$path has no SIZE for the site $name"
}

# Read a cell's size from its own LEF, in sites of the given width
proc sheet::size {path cell site site_width} {
    set macros [lef::read $path]
    if {![dict exists $macros $cell]} {
        error "$path has no macro $cell"
    }
    set macro [dict get $macros $cell]
    if {[dict get $macro site] ne $site} {
        error "$cell is on the site '[dict get $macro site]' in $path, not $site"
    }
    lassign [dict get $macro size] width height
    set sites [expr {$width / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$cell is [format %g $width] um wide, which is not a whole number of $site_width um sites"
    }
    return [dict create sites [expr {round($sites)}] width $width height $height area [expr {$width * $height}] \
        pins [dict get $macro pins]]
}

# Give the middle entry of an odd-length index
proc sheet::middle {values what} {
    set count [llength $values]
    if {$count == 0 || $count % 2 == 0} {
        error "$what has $count points, so it has no middle point"
    }
    return [lindex $values [expr {$count / 2}]]
}

# Find the middle point of a cell's first cell_rise table: input slew in ns, load in pF
proc sheet::midpoint {library name} {
    set cell [libread::cell $library $name]
    foreach pin [libread::groups [dict get $cell body] pin] {
        foreach timing [libread::groups [lindex $pin 1] timing] {
            foreach table [libread::groups [lindex $timing 1] cell_rise] {
                set table [libread::table $library $table "cell_rise of $name"]
                return [dict create slew [middle [dict get $table slews] "index_1 of the cell_rise of $name"] \
                    load [middle [dict get $table loads] "index_2 of the cell_rise of $name"]]
            }
        }
    }
    error "[dict get $library path]: the cell $name has no cell_rise table"
}

# Name an arc by its input edge for one output edge, with its condition
proc sheet::arc_name {pin sense when edge} {
    switch -- $sense {
        positive_unate {set input [expr {$edge eq "rise" ? "rises" : "falls"}]}
        negative_unate {set input [expr {$edge eq "rise" ? "falls" : "rises"}]}
        non_unate {set input "rises or falls"}
        default {error "timing sense '$sense' of the arc from $pin is not read"}
    }
    set text "$pin $input"
    if {$when ne ""} {
        append text " (when $when)"
    }
    return $text
}

# Read the input pins' capacitances, the outputs and the supply pins of a cell
proc sheet::pins {library cell} {
    set name [dict get $cell name]
    set result [dict create]
    foreach pin [libread::groups [dict get $cell body] pin] {
        lassign $pin arguments body offset
        set pin_name [lindex $arguments 0]
        set direction [libread::attribute $body direction]
        switch -- $direction {
            input {
                set value [libread::attribute $body capacitance]
                if {$value eq ""} {
                    libread::fail $library $offset "input $pin_name of $name has no capacitance"
                }
                dict set result $pin_name [dict create direction input \
                    capacitance [libread::number $library $offset "capacitance of $name/$pin_name" $value]]
            }
            output {
                dict set result $pin_name [dict create direction output]
            }
            internal {
                continue
            }
            default {
                libread::fail $library $offset "pin $pin_name of $name has the direction '$direction', which is not read"
            }
        }
    }
    foreach pin [libread::groups [dict get $cell body] pg_pin] {
        dict set result [lindex $pin 0 0] [dict create direction supply]
    }
    return $result
}

# Give a cell's leakage in nW and where it came from
proc sheet::leakage {library cell} {
    set name [dict get $cell name]
    set body [dict get $cell body]
    set value [libread::attribute $body cell_leakage_power]
    if {$value ne ""} {
        return [dict create value [libread::number $library [dict get $cell offset] "cell_leakage_power of $name" $value] \
            source cell_leakage_power]
    }
    set groups [libread::groups $body leakage_power]
    if {[llength $groups] == 0} {
        libread::fail $library [dict get $cell offset] "cell $name has neither cell_leakage_power nor leakage_power"
    }
    set total 0.0
    foreach group $groups {
        lassign $group - group_body offset
        set text [libread::attribute $group_body value]
        if {$text eq ""} {
            libread::fail $library $offset "a leakage_power of $name has no value"
        }
        set total [expr {$total + [libread::number $library $offset "leakage_power of $name" $text]}]
    }
    return [dict create value [expr {$total / [llength $groups]}] source "mean of [llength $groups] leakage_power groups"]
}

# Read every arc of a cell at one point, and keep the slowest of each output edge
proc sheet::timing {library cell slew load} {
    set name [dict get $cell name]
    set outputs [libread::groups [dict get $cell body] pin]
    set outputs [lmap pin $outputs {expr {[libread::attribute [lindex $pin 1] direction] eq "output" ? $pin : [continue]}}]
    set result [dict create]
    foreach edge {rise fall} {
        set candidates {}
        foreach pin $outputs {
            lassign $pin arguments body
            set output [lindex $arguments 0]
            set powers [libread::groups $body internal_power]
            foreach timing [libread::groups $body timing] {
                lassign $timing - timing_body offset
                set type [libread::attribute $timing_body timing_type]
                if {$type ni {"" combinational}} {
                    libread::fail $library $offset "$name/$output has a timing group of type '$type', which is not read"
                }
                set tables [libread::groups $timing_body cell_$edge]
                if {[llength $tables] == 0} {
                    continue
                }
                set related [libread::attribute $timing_body related_pin]
                set when [libread::attribute $timing_body when]
                set what "$name/$output from $related[expr {$when eq "" ? "" : " when $when"}]"
                set transitions [libread::groups $timing_body ${edge}_transition]
                if {[llength $tables] != 1 || [llength $transitions] != 1} {
                    libread::fail $library $offset "$what needs exactly one cell_$edge and one ${edge}_transition"
                }
                set delay [libread::interpolate [libread::table $library [lindex $tables 0] "cell_$edge of $what"] $slew $load]
                set transition [libread::interpolate [libread::table $library [lindex $transitions 0] "${edge}_transition of $what"] $slew $load]

                # Take the energy of the internal_power group of the same pin and condition
                set energy ""
                foreach power $powers {
                    lassign $power - power_body power_offset
                    if {[libread::attribute $power_body related_pin] ne $related || [libread::attribute $power_body when] ne $when} {
                        continue
                    }
                    set power_tables [libread::groups $power_body ${edge}_power]
                    if {[llength $power_tables] == 0} {
                        continue
                    }
                    if {$energy ne "" || [llength $power_tables] != 1} {
                        libread::fail $library $power_offset "$what has more than one ${edge}_power"
                    }
                    set energy [libread::interpolate [libread::table $library [lindex $power_tables 0] "${edge}_power of $what"] $slew $load]
                }
                if {$energy eq ""} {
                    libread::fail $library $offset "$what has no internal_power with a ${edge}_power table"
                }
                set arc [arc_name $related [libread::attribute $timing_body timing_sense] $when $edge]
                if {[llength $outputs] > 1} {
                    set arc "$arc to $output"
                }
                lappend candidates [dict create delay $delay slew $transition energy $energy arc $arc]
            }
        }
        if {[llength $candidates] == 0} {
            error "[dict get $library path]: $name has no arc to a ${edge} output"
        }
        dict set result $edge [char::slowest $candidates]
    }
    return $result
}

# Find a pin's timing groups of one type, each as {arguments body offset}
proc sheet::typed {library cell pin type} {
    set name [dict get $cell name]
    foreach candidate [libread::groups [dict get $cell body] pin] {
        if {[lindex $candidate 0 0] eq $pin} {
            return [lmap timing [libread::groups [lindex $candidate 1] timing] {
                expr {[libread::attribute [lindex $timing 1] timing_type] eq $type ? $timing : [continue]}
            }]
        }
    }
    error "[dict get $library path]: $name has no pin $pin"
}

# Read one table of a group at a point
proc sheet::one {library group kind what point} {
    lassign $group - body offset
    set tables [libread::groups $body $kind]
    if {[llength $tables] != 1} {
        libread::fail $library $offset "$what needs exactly one $kind, not [llength $tables]"
    }
    return [libread::lookup $library [lindex $tables 0] "$kind of $what" $point]
}

# Read a flop's clock-to-output, constraints and pulse widths at a point
proc sheet::flop_timing {library cell slew load constraint} {
    set name [dict get $cell name]
    set flops [libread::groups [dict get $cell body] ff]
    if {[llength $flops] != 1} {
        error "[dict get $library path]: $name has [llength $flops] ff groups"
    }
    set ff_body [lindex $flops 0 1]
    set clock [libread::attribute $ff_body clocked_on]
    set data [libread::attribute $ff_body next_state]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $clock] || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $data]} {
        libread::fail $library [lindex $flops 0 2] "$name is clocked on '$clock' with the next state '$data', which is not one rising clock pin and one data pin"
    }
    set result [dict create clock $clock data $data]

    # Clock to output, with the output's energy from the clock
    set outputs [libread::groups [dict get $cell body] pin]
    set outputs [lmap pin $outputs {expr {[libread::attribute [lindex $pin 1] direction] eq "output" ? $pin : [continue]}}]
    if {[llength $outputs] != 1} {
        error "[dict get $library path]: $name has [llength $outputs] outputs, and a flop's sheet reads one"
    }
    set output [lindex $outputs 0 0 0]
    set arcs [typed $library $cell $output rising_edge]
    if {[llength $arcs] != 1} {
        error "[dict get $library path]: $name/$output has [llength $arcs] rising_edge arcs, not one"
    }
    set arc [lindex $arcs 0]
    if {[libread::attribute [lindex $arc 1] related_pin] ne $clock} {
        libread::fail $library [lindex $arc 2] "the rising_edge arc of $name/$output is not from $clock"
    }
    set powers [lmap power [libread::groups [lindex $outputs 0 1] internal_power] {
        expr {[libread::attribute [lindex $power 1] related_pin] eq $clock ? $power : [continue]}
    }]
    if {[llength $powers] != 1} {
        error "[dict get $library path]: $name/$output has [llength $powers] internal_power groups from $clock, not one"
    }
    set point [dict create slew $slew load $load]
    foreach edge {rise fall} {
        set what "$name/$output from $clock"
        dict set result $edge [dict create \
            delay [one $library $arc cell_$edge $what $point] \
            slew [one $library $arc ${edge}_transition $what $point] \
            energy [one $library [lindex $powers 0] ${edge}_power $what $point]]
    }

    # Setup and hold of the data pin with the index along which each bends, and the clock's pulse widths
    foreach {kind index} {setup index_2 hold index_1} {
        set groups [typed $library $cell $data ${kind}_rising]
        if {[llength $groups] != 1} {
            error "[dict get $library path]: $name/$data has [llength $groups] ${kind}_rising groups, not one"
        }
        foreach edge {rise fall} {
            dict set result ${kind}_$edge [one $library [lindex $groups 0] ${edge}_constraint "$kind of $name/$data" $constraint]
        }
        set table [lindex [libread::groups [lindex $groups 0 1] rise_constraint] 0]
        dict set result ${kind}_points [libread::index $library [lindex $table 2] "$index of the $kind of $name/$data" \
            [lindex [libread::complex [lindex $table 1] $index] 0]]
    }
    set groups [typed $library $cell $clock min_pulse_width]
    if {[llength $groups] != 1} {
        error "[dict get $library path]: $name/$clock has [llength $groups] min_pulse_width groups, not one"
    }
    dict set result pulse_high [one $library [lindex $groups 0] rise_constraint "pulse width of $name/$clock" $constraint]
    dict set result pulse_low [one $library [lindex $groups 0] fall_constraint "pulse width of $name/$clock" $constraint]
    return $result
}

# Find the middle point of a flop's setup table: clock slew and data slew in ns
proc sheet::constraint_point {library name} {
    set cell [libread::cell $library $name]
    foreach pin [libread::groups [dict get $cell body] pin] {
        foreach timing [libread::groups [lindex $pin 1] timing] {
            if {[libread::attribute [lindex $timing 1] timing_type] ne "setup_rising"} {
                continue
            }
            foreach table [libread::groups [lindex $timing 1] rise_constraint] {
                set body [lindex $table 1]
                set related [libread::index $library [lindex $table 2] "index_1 of the setup of $name" [lindex [libread::complex $body index_1] 0]]
                set constrained [libread::index $library [lindex $table 2] "index_2 of the setup of $name" [lindex [libread::complex $body index_2] 0]]
                return [dict create related [middle $related "index_1 of the setup of $name"] \
                    constrained [middle $constrained "index_2 of the setup of $name"]]
            }
        }
    }
    error "[dict get $library path]: the cell $name has no setup_rising table"
}

# Read one cell's figures from one Liberty at a point
proc sheet::figures {library name slew load {constraint ""}} {
    set cell [libread::cell $library $name]
    if {[catch {
        set result [dict create pins [pins $library $cell] leakage [leakage $library $cell] timing {}]
        if {[llength [libread::groups [dict get $cell body] ff]] > 0} {
            dict set result flop [flop_timing $library $cell $slew $load $constraint]
        } elseif {$slew ne ""} {
            dict set result timing [timing $library $cell $slew $load]
        }
    } message]} {
        if {[string match "[dict get $library path]*" $message]} {
            error $message
        }
        error "[dict get $library path]: cell $name: $message"
    }
    return $result
}

# Read the outputs' functions and the state table from our Liberty, and check them against the arc description
proc sheet::functions {library name description} {
    set cell [libread::cell $library $name]
    set result {}
    foreach pin [libread::groups [dict get $cell body] pin] {
        lassign $pin arguments body offset
        if {[libread::attribute $body direction] ne "output"} {
            continue
        }
        set output [lindex $arguments 0]
        set text [libread::attribute $body function]
        if {$text eq ""} {
            set text [libread::attribute $body state_function]
        }
        if {![dict exists $description functions $output]} {
            libread::fail $library $offset "$name/$output is not an output of the arc description"
        }
        set expected [dict get $description functions $output]
        if {$text ne $expected && $text ne "($expected)"} {
            libread::fail $library $offset "$name/$output has the function '$text', but the arc description gives '$expected'"
        }
        lappend result $output $expected
    }
    if {[lsort [dict keys $result]] ne [lsort [dict get $description outputs]]} {
        error "[dict get $library path]: $name has the outputs [dict keys $result], but the arc description names [dict get $description outputs]"
    }

    set state {}
    set tables [libread::groups [dict get $cell body] statetable]
    if {[llength $tables] > 1} {
        error "[dict get $library path]: $name has more than one statetable"
    }
    if {[llength $tables] == 1} {
        lassign [lindex $tables 0] arguments body offset
        lassign $arguments inputs node
        set text [libread::attribute $body table]
        set wanted [dict get $description state]
        if {$wanted eq "" || $node ne [dict get $wanted node] || $inputs ne [dict get $wanted inputs]
                || [lmap row [split $text ,] {string trim $row}] ne [lmap row [split [dict get $wanted table] ,] {string trim $row}]} {
            libread::fail $library $offset "the statetable of $name differs from the arc description"
        }
        set rows {}
        foreach row [split $text ,] {
            lassign [split $row :] levels present next
            lappend rows [list {*}$levels [string trim $present] [string trim $next]]
        }
        set state [dict create node $node inputs $inputs rows $rows]
    } elseif {[dict get $description state] ne ""} {
        error "[dict get $library path]: $name has no statetable, but the arc description has a state"
    }

    # A flop's ff group must match the arc description's flop line
    set flop {}
    set wanted [expr {[dict exists $description flop] ? [dict get $description flop] : ""}]
    set groups [libread::groups [dict get $cell body] ff]
    if {[llength $groups] > 1} {
        error "[dict get $library path]: $name has more than one ff group"
    }
    if {[llength $groups] == 1} {
        lassign [lindex $groups 0] arguments body offset
        if {$wanted eq ""} {
            libread::fail $library $offset "$name has an ff group, but the arc description has no flop"
        }
        set clocked [expr {[dict get $wanted edge] eq "rise" ? [dict get $wanted clock] : "![dict get $wanted clock]"}]
        set found [list $arguments [libread::attribute $body clocked_on] [libread::attribute $body next_state]]
        set expected [list [list [dict get $wanted node] [dict get $wanted inverse]] $clocked [dict get $wanted next]]
        if {$found ne $expected} {
            libread::fail $library $offset "the ff group of $name ([join $found {, }]) differs from the arc description ([join $expected {, }])"
        }
        set flop $wanted
    } elseif {$wanted ne ""} {
        error "[dict get $library path]: $name has no ff group, but the arc description has a flop"
    }
    return [dict create outputs $result state $state flop $flop]
}

# Format a figure with three significant digits or so
proc sheet::figure {value} {
    if {$value eq ""} {
        return ""
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.0f $value]
    } elseif {$size >= 10} {
        return [format %.1f $value]
    } elseif {$size >= 0.01 || $size == 0} {
        return [format %.2f $value]
    }
    return [format %.2g $value]
}

# Write a Markdown table from a header and rows
proc sheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Describe a state table level
proc sheet::level {word} {
    return [dict get {L 0 H 1 - any N holds} $word]
}

# Write one cell's datasheet
proc sheet::document {entry} {
    variable corners
    variable ours
    variable kit
    variable site
    set cell [dict get $entry cell]
    set kit_cell [dict get $entry kit]
    set size [dict get $entry size]

    set lines [list "<!-- Generated by char/datasheet.tcl from the committed LEF and Liberty views and the kit's Liberty, do not edit -->"]
    lappend lines "# $cell" "" [dict get $entry about] ""
    lappend lines "!\[Layout of $cell\]($cell.png)" ""
    lappend lines "KLayout draws the picture from `build/gds/$cell.gds`, the GDS that Magic writes in the build, with the kit's layer properties." ""

    # Function
    lappend lines "## Function" ""
    if {[dict exists $entry functions]} {
        set rows {}
        dict for {output function} [dict get $entry functions outputs] {
            lappend rows [list $output "`[string map {| \\|} $function]`"]
        }
        lappend lines {*}[table {output function} $rows] ""
        set flop [dict get $entry functions flop]
        if {$flop ne ""} {
            lappend lines "[dict get $flop node] is the cell's stored state. It takes the value of `[dict get $flop next]` at each [expr {[dict get $flop edge] eq "rise" ? "rising" : "falling"}] edge of [dict get $flop clock] and holds it in between." ""
        }
        set state [dict get $entry functions state]
        if {$state ne ""} {
            set node [dict get $state node]
            lappend lines "$node is the cell's stored state, which follows this state table (\"holds\" keeps its present value)." ""
            set header [list {*}[dict get $state inputs] "$node now" "$node next"]
            lappend lines {*}[table $header [lmap row [dict get $state rows] {lmap word $row {level $word}}]] ""
        }
    } else {
        lappend lines "$cell has no logic function." ""
    }

    # Pins
    lappend lines "## Pins" ""
    set liberty_pins [expr {[dict exists $entry figures tt ours] ? [dict get $entry figures tt ours pins] : {}}]
    set rows {}
    dict for {pin data} [dict get $size pins] {
        set capacitance ""
        if {[dict exists $liberty_pins $pin capacitance]} {
            set capacitance [figure [expr {[dict get $liberty_pins $pin capacitance] * 1e3}]]
        }
        lappend rows [list $pin [dict get $data direction] [dict get $data use] $capacitance]
    }
    lappend lines {*}[table {pin direction use "capacitance at tt (fF)"} $rows] ""
    set text "Direction and use are those of the cell's LEF."
    set inputs [dict filter $liberty_pins script {pin data} {expr {[dict get $data direction] eq "input"}}]
    if {[dict size $inputs] > 0} {
        append text " The capacitance is the `capacitance` of each input pin in `liberty/[dict get $ours tt].lib`."
    }
    lappend lines $text ""

    # Size
    lappend lines "## Size" ""
    set width [dict get $size width]
    set height [dict get $size height]
    set sites [dict get $size sites]
    set rows [list [list "width" "$sites [expr {$sites == 1 ? "site" : "sites"}], [format %g $width] um"] \
        [list "height" "[format %g $height] um"] [list "area" "[format %.2f [dict get $size area]] um²"]]
    if {$kit_cell ne ""} {
        lappend rows [list "area of $kit_cell" "[format %.2f [dict get $entry kit_area]] um²"]
    }
    lappend lines {*}[table {figure value} $rows] ""
    set text "The size is the LEF's SIZE, and the width is counted in sites of the $site site ([format %g [dict get $entry site_width]] um wide)."
    if {$kit_cell eq ""} {
        append text " $cell has no counterpart in sky130_fd_sc_hd, so no kit area is given."
    } else {
        append text " The kit cell's area is that of its SIZE in the kit's LEF, on the kit's [format %g [dict get $entry kit_height]] um row."
    }
    lappend lines $text ""

    # Timing and power
    lappend lines "## Timing and power" ""
    if {[dict exists $entry no_liberty]} {
        lappend lines "$cell has no timing or power figures, because [dict get $entry no_liberty], so it is not characterised and has no Liberty. The sign-off judges its rails with the rails bench (`benches/rails.sp`) instead." ""
        return [join $lines \n]\n
    }
    set columns {}
    foreach corner $corners {
        lappend columns [list ours $corner "$cell $corner"]
        if {$kit_cell ne ""} {
            lappend columns [list kit $corner "kit $corner"]
        }
    }
    set header [list figure {*}[lmap column $columns {lindex $column 2}]]
    set timed [expr {[dict get $entry slew] ne ""}]

    set text "The $cell columns are read from `liberty/[dict get $ours tt].lib` and `liberty/[dict get $ours ss].lib`, which char/char.tcl wrote by simulating the netlists that `signoff extract` gives for the drawn cells."
    if {$kit_cell ne ""} {
        append text " The kit columns are those of $kit_cell, read from the kit's own Liberty libraries [dict get $kit tt] and [dict get $kit ss]."
    } else {
        append text " $cell has no counterpart in sky130_fd_sc_hd, so there are no kit columns."
    }
    lappend lines $text ""
    set flop [expr {[dict exists $entry functions] ? [dict get $entry functions flop] : ""}]
    if {$flop ne ""} {
        set clock [dict get $flop clock]
        set data [dict get $flop data]
        set text [format "Clock-to-output figures are read at a %s slew of %g ns and a load of %g fF, the middle point of the first `cell_rise` table of %s in %s." \
            $clock [dict get $entry slew] [expr {[dict get $entry load] * 1e3}] [dict get $entry point_cell] [dict get $kit tt]]
        append text [format " Setup and hold are read at a %s slew of %g ns and a %s slew of %g ns, the middle point of its setup table, and the pulse widths at the same %s slew." \
            $clock [dict get $entry constraint related] $data [dict get $entry constraint constrained] $clock]
        append text " Between table points, each table is interpolated bilinearly."
        lappend lines $text ""
        set setup_points [lmap point [dict get $entry figures tt ours flop setup_points] {format %g $point}]
        set hold_points [lmap point [dict get $entry figures tt ours flop hold_points] {format %g $point}]
        if {$setup_points eq $hold_points} {
            set text "The setup tables of $cell have their $data slews, and its hold tables their $clock slews, at [join [lrange $setup_points 0 end-1] {, }] and [lindex $setup_points end] ns, along the axis on which each bends."
        } else {
            set text "The setup tables of $cell have their $data slews at [join [lrange $setup_points 0 end-1] {, }] and [lindex $setup_points end] ns, and its hold tables their $clock slews at [join [lrange $hold_points 0 end-1] {, }] and [lindex $hold_points end] ns, along the axis on which each bends."
        }
        lappend lines "$text The figures that ngspice gives at this very point are in `doc/compare.md`." ""
        set rows {}
        foreach {edge label} {rise rising fall falling} {
            foreach {key name unit} {delay "clock to output" ps slew slew ps energy "internal energy" fJ} {
                set row [list "$name, $label output ($unit)"]
                foreach column $columns {
                    lassign $column side corner
                    lappend row [figure [expr {[dict get $entry figures $corner $side flop $edge $key] * 1e3}]]
                }
                lappend rows $row
            }
        }
        foreach {key name} [list setup_rise "setup, $data rising" setup_fall "setup, $data falling" \
                hold_rise "hold, $data rising" hold_fall "hold, $data falling" \
                pulse_high "minimum pulse width, $clock high" pulse_low "minimum pulse width, $clock low"] {
            set row [list "$name (ps)"]
            foreach column $columns {
                lassign $column side corner
                lappend row [figure [expr {[dict get $entry figures $corner $side flop $key] * 1e3}]]
            }
            lappend rows $row
        }
        set row [list "leakage (pW)"]
        foreach column $columns {
            lassign $column side corner
            lappend row [figure [expr {[dict get $entry figures $corner $side leakage value] * 1e3}]]
        }
        lappend rows $row
        lappend lines {*}[table $header $rows] ""
        set sources [lsort -unique [lmap column $columns {dict get $entry figures [lindex $column 1] [lindex $column 0] leakage source}]]
        lappend lines "The internal energy of each output edge is the `internal_power` of the output from $clock, and the leakage is the [join $sources { or the }] of each Liberty. A negative hold lets $data change before the clock edge." ""
        if {$kit_cell ne ""} {
            lappend lines "The kit's internal power tables rise with the load by about half of C·VDD² on a rising output and fall by as much on a falling one, while the project's leave the load's energy out, so the two libraries' energies are not alike at any load." ""
        }
        return [join $lines \n]\n
    }
    if {$timed} {
        set text [format "Every figure is read at an input slew of %g ns and a load of %g fF" [dict get $entry slew] [expr {[dict get $entry load] * 1e3}]]
        append text ", the middle point of the first `cell_rise` table of [dict get $entry point_cell] in [dict get $kit tt]"
        if {$kit_cell eq ""} {
            append text ", because $cell has no counterpart of its own"
        }
        append text ". Between table points, each table is interpolated bilinearly."
        lappend lines $text ""
    } else {
        lappend lines "$cell has no input, so it has no delay, slew or internal energy, and only its leakage is given." ""
    }

    set rows {}
    if {$timed} {
        foreach {edge label} {rise rising fall falling} {
            foreach {key scale name unit} {delay 1e3 delay ps slew 1e3 slew ps energy 1e3 "internal energy" fJ} {
                set row [list "$name, $label output ($unit)"]
                foreach column $columns {
                    lassign $column side corner
                    lappend row [figure [expr {[dict get $entry figures $corner $side timing $edge $key] * $scale}]]
                }
                lappend rows $row
            }
        }
    }
    set row [list "leakage (pW)"]
    set sources {}
    foreach column $columns {
        lassign $column side corner
        lappend row [figure [expr {[dict get $entry figures $corner $side leakage value] * 1e3}]]
        lappend sources [dict get $entry figures $corner $side leakage source]
    }
    lappend rows $row
    if {$timed} {
        foreach {edge label} {rise rising fall falling} {
            set row [list "arc of the $label output"]
            foreach column $columns {
                lassign $column side corner
                lappend row [dict get $entry figures $corner $side timing $edge arc]
            }
            lappend rows $row
        }
    }
    lappend lines {*}[table $header $rows] ""

    # Say how to read the figures
    set sources [lsort -unique $sources]
    if {[llength $sources] == 1} {
        lappend lines "The leakage is each Liberty's [lindex $sources 0]." ""
    } else {
        set parts {}
        foreach column $columns source [lmap column $columns {dict get $entry figures [lindex $column 1] [lindex $column 0] leakage source}] {
            lappend parts "$source for [lindex $column 2]"
        }
        lappend lines "The leakage is the [join $parts {, }]." ""
    }
    if {$timed} {
        lappend lines "Where more than one arc reaches an output edge, each delay, slew and energy is that of the slowest arc at this point, named in the last rows." ""
        if {$kit_cell ne ""} {
            lappend lines "The kit's internal power tables rise with the load by about half of C·VDD² on a rising output and fall by as much on a falling one, while the project's leave the load's energy out, so the two libraries' energies are not alike at any load." ""
        }
    }
    return [join $lines \n]\n
}

# Draw a cell's layout into a PNG with KLayout
proc sheet::picture {gds cell png width} {
    set script [file join $::datasheet_folder .. draw png.py]
    if {![file readable $gds]} {
        error "$cell: cannot read the GDS $gds"
    }
    if {[catch {exec klayout -zz -r $script -rd gds=$gds -rd cell=$cell -rd png=$png -rd width=$width 2>@1} output]} {
        error "$cell: KLayout failed to draw $png: $output"
    }
    if {![regexp -line "^png: wrote [string map {. \\.} $png] " $output] || ![file exists $png]} {
        error "$cell: KLayout wrote no picture $png: $output"
    }
}

# Gather one cell's sheet
proc sheet::entry {cell views kit_libraries libraries} {
    variable cells
    variable corners
    variable point_cell
    variable site
    global env

    set row [dict get $cells $cell]
    set kit_cell [dict get $row kit]
    set site_width [site_width [file join $views lef $site.lef] $site]
    set entry [dict create cell $cell kit $kit_cell about [dict get $row about] site_width $site_width \
        size [size [file join $views lef $cell.lef] $cell $site $site_width] slew "" load ""]
    if {$kit_cell ne ""} {
        set kit_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        set kit_size [char::lef_area $kit_lef $kit_cell]
        dict set entry kit_area [dict get $kit_size area]
        dict set entry kit_height [dict get $kit_size height]
    }
    if {[dict exists $row no_liberty]} {
        dict set entry no_liberty [dict get $row no_liberty]
        return $entry
    }

    # Pick the point from the kit cell, or from the point cell when there is none
    set description [arcs::load [file join $views cells $cell $cell.arcs] $cell]
    dict set entry functions [functions [dict get $libraries tt] $cell $description]
    if {[llength [dict get $description inputs]] > 0} {
        set point [expr {$kit_cell ne "" ? $kit_cell : $point_cell}]
        dict set entry point_cell $point
        set entry [dict merge $entry [midpoint [dict get $kit_libraries tt] $point]]
    }
    dict set entry constraint {}
    if {[dict get $entry functions flop] ne ""} {
        if {$kit_cell eq ""} {
            error "$cell is a flop with no kit counterpart, so its sheet has no setup point"
        }
        dict set entry constraint [constraint_point [dict get $kit_libraries tt] $kit_cell]
    }

    foreach corner $corners {
        dict set entry figures $corner ours [figures [dict get $libraries $corner] $cell [dict get $entry slew] \
            [dict get $entry load] [dict get $entry constraint]]
        if {$kit_cell ne ""} {
            dict set entry figures $corner kit [figures [dict get $kit_libraries $corner] $kit_cell [dict get $entry slew] \
                [dict get $entry load] [dict get $entry constraint]]
        }
    }
    check_pins $entry
    return $entry
}

# Require the LEF's pins and the Liberty's pins to be the same, with the same directions
proc sheet::check_pins {entry} {
    set cell [dict get $entry cell]
    set lef_pins [dict get $entry size pins]
    set liberty_pins [dict get $entry figures tt ours pins]
    set missing [lmap pin [dict keys $lef_pins] {expr {[dict exists $liberty_pins $pin] ? [continue] : $pin}}]
    set extra [lmap pin [dict keys $liberty_pins] {expr {[dict exists $lef_pins $pin] ? [continue] : $pin}}]
    if {[llength $missing] > 0 || [llength $extra] > 0} {
        error "$cell: the LEF pins [lsort [dict keys $lef_pins]] differ from the Liberty pins [lsort [dict keys $liberty_pins]]"
    }
    dict for {pin data} $lef_pins {
        set lef_direction [string tolower [dict get $data direction]]
        set liberty_direction [dict get $liberty_pins $pin direction]
        if {$liberty_direction eq "supply"} {
            if {[dict get $data use] ni {POWER GROUND}} {
                error "$cell: $pin is a supply in the Liberty but has the USE [dict get $data use] in the LEF"
            }
        } elseif {$lef_direction ne $liberty_direction} {
            error "$cell: $pin is an $liberty_direction in the Liberty but [string toupper $lef_direction] in the LEF"
        }
    }
}

# Write the datasheets of some or all cells
proc sheet::main {arguments} {
    variable cells
    variable corners
    variable ours
    variable kit
    variable kit_folder
    variable picture_width
    global env

    lassign [char::options [list output build/doc/cells build build views . width $picture_width pictures 1] \
        $arguments] options names
    if {[llength $names] == 0} {
        set names [dict keys $cells]
    }
    foreach cell $names {
        if {![dict exists $cells $cell]} {
            error "no datasheet is described for '$cell'"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }

    # Read the Liberty files once
    set views [dict get $options views]
    set libraries [dict create]
    set kit_libraries [dict create]
    foreach corner $corners {
        dict set libraries $corner [libread::load [file join $views liberty [dict get $ours $corner].lib]]
        dict set kit_libraries $corner [libread::load [file join $env(PDK_ROOT) $kit_folder lib [dict get $kit $corner].lib]]
    }

    set output [dict get $options output]
    file mkdir $output
    foreach cell $names {
        set text [document [entry $cell $views $kit_libraries $libraries]]
        set path [file join $output $cell.md]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "datasheet: wrote $path"
        if {[dict get $options pictures]} {
            set png [file join $output $cell.png]
            picture [file join [dict get $options build] gds $cell.gds] $cell $png [dict get $options width]
            puts "datasheet: drew $png"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
