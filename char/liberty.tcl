# Liberty writer

namespace eval liberty {
    variable delay_template del_5_5
    variable power_template power_5_5
    variable input_power_template power_5
}

# Name the template of a setup or hold table by its size, and that of a pulse width table
proc liberty::constraint_template {clock_slews data_slews} {
    return vio_[llength $clock_slews]_[llength $data_slews]
}

proc liberty::pulse_template {slews} {
    return constraint_[llength $slews]
}

# Write the numbers 1 to a count as a template's index
proc liberty::placeholders {count} {
    set numbers {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend numbers $i
    }
    return "\"[join $numbers {, }]\""
}

# Format a Liberty number as the kit does
proc liberty::number {value} {
    return [format %.10f $value]
}

# Write an index or a row of values
proc liberty::list_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Write a table group
proc liberty::table {indent name template slews loads rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([list_text $slews]);"
    lappend lines "$pad    index_2([list_text $loads]);"
    set texts [lmap row $rows {list_text $row}]
    lappend lines "$pad    values([join $texts ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

# Write a table over one index
proc liberty::table1 {indent name template index values} {
    set pad [string repeat " " $indent]
    return [list "$pad$name (\"$template\") \{" "$pad    index_1([list_text $index]);" "$pad    values([list_text $values]);" "$pad\}"]
}

# Write the supply pins of a cell
proc liberty::pg_pins {} {
    set lines {}
    foreach {pin type extra} {
        VGND primary_ground {related_bias_pin : "VNB";}
        VNB pwell {physical_connection : "device_layer";}
        VPB nwell {physical_connection : "device_layer";}
        VPWR primary_power {related_bias_pin : "VPB";}
    } {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";"
        lappend lines "            $extra" "            voltage_name : \"$pin\";" "        \}"
    }
    return $lines
}

# Write one cell
proc liberty::cell {entry slews {pulse_slews ""}} {
    variable delay_template
    variable power_template

    set description [dict get $entry description]
    set cell [dict get $description cell]
    set loads [deck::cell_loads $description]
    set lines [list "    cell (\"$cell\") \{"]

    # Leakage in each state, and its mean
    set total 0.0
    set states [dict get $entry leakage]
    foreach state $states {
        set total [expr {$total + [dict get $state power]}]
        lappend lines "        leakage_power () \{" "            value : [number [dict get $state power]];"
        if {[dict get $state when] ne ""} {
            lappend lines "            when : \"[dict get $state when]\";"
        }
        lappend lines "        \}"
    }
    lappend lines "        area : [number [dict get $entry area]];"
    lappend lines "        cell_footprint : \"[regsub {_[0-9]+$} $cell {}]\";"
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength $states]}]];"
    if {[arcs::flop_of $description] ne ""} {
        lappend lines {*}[flop $entry $slews $pulse_slews]
        lappend lines "    \}"
        return $lines
    }
    lappend lines {*}[pg_pins]

    # Inputs
    set pins [expr {[dict exists $entry pins] ? [dict get $entry pins] : {}}]
    foreach pin [dict get $description inputs] {
        set capacitance [dict get $pins $pin capacitance]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        lappend lines "            direction : \"input\";"
        lappend lines "            fall_capacitance : [number $fall];"
        lappend lines "            max_transition : [number [lindex $slews end]];"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        lappend lines "            rise_capacitance : [number $rise];" "        \}"
    }

    # The state node and its table
    set state [dict get $description state]
    if {$state ne ""} {
        set node [dict get $state node]
        lappend lines "        pin (\"$node\") \{" "            direction : \"internal\";" "            internal_node : \"$node\";"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" "        \}"
        lappend lines "        statetable (\"[dict get $state inputs]\", \"$node\") \{"
        lappend lines "            table : \"[join [lmap row [split [dict get $state table] ,] {string trim $row}] {, }]\";" "        \}"
    }

    # Outputs, each with its power and timing groups
    foreach output [dict get $description outputs] {
        set function [dict get $description functions $output]
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";"
        set text [expr {[regexp {^[A-Za-z0-9_]+$} $function] ? $function : "($function)"}]
        lappend lines "            [expr {$state ne "" ? "state_function" : "function"}] : \"$text\";"
        set groups {}
        foreach pin [dict get $description inputs] {
            foreach group [dict get $pins $pin timing] {
                if {[dict get $group output] eq $output} {
                    lappend groups [dict merge $group [dict create pin $pin]]
                }
            }
        }
        foreach group $groups {
            lappend lines "            internal_power () \{"
            foreach edge {fall rise} {
                if {[dict exists $group tables $edge]} {
                    lappend lines {*}[table 16 ${edge}_power $power_template $slews $loads [dict get $group tables $edge energy]]
                }
            }
            lappend lines "                related_pin : \"[dict get $group pin]\";"
            if {[dict get $group when] ne ""} {
                lappend lines "                when : \"[dict get $group when]\";"
            }
            lappend lines "            \}"
        }
        if {[llength $groups] > 0} {
            lappend lines "            max_capacitance : [number [lindex $loads end]];"
            lappend lines "            max_transition : [number [lindex $slews end]];"
        }
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach group $groups {
            lappend lines "            timing () \{"
            foreach edge {fall rise} {
                if {[dict exists $group tables $edge]} {
                    lappend lines {*}[table 16 cell_$edge $delay_template $slews $loads [dict get $group tables $edge delay]]
                }
            }
            foreach edge {fall rise} {
                if {[dict exists $group tables $edge]} {
                    lappend lines {*}[table 16 ${edge}_transition $delay_template $slews $loads [dict get $group tables $edge slew]]
                }
            }
            lappend lines "                related_pin : \"[dict get $group pin]\";"
            lappend lines "                timing_sense : \"[dict get $group sense]\";"
            lappend lines "                timing_type : \"combinational\";"
            if {[dict get $group when] ne ""} {
                lappend lines "                when : \"[dict get $group when]\";"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Write a flop's groups after its leakage: the flop, supplies, clock, data and output pins
proc liberty::flop {entry slews pulse_slews} {
    variable delay_template
    variable power_template
    variable input_power_template

    set description [dict get $entry description]
    set flop [dict get $description flop]
    set figures [dict get $entry flop]
    set loads [deck::cell_loads $description]
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set edge [expr {[dict get $flop edge] eq "rise" ? "rising" : "falling"}]
    set clocked [expr {[dict get $flop edge] eq "rise" ? $clock : "!$clock"}]
    set capacitance [dict get $figures clock capacitance]
    set power [dict get $figures clock power]

    set lines [list "        ff (\"[dict get $flop node]\",\"[dict get $flop inverse]\") \{"]
    lappend lines "            clocked_on : \"$clocked\";" "            next_state : \"[dict get $flop next]\";" "        \}"
    lappend lines {*}[pg_pins]

    # Input pins with their energies, then the clock's pulse widths and the data's setup and hold
    foreach pin [lsort [list $clock $data]] {
        set rise [dict get $capacitance $pin rise]
        set fall [dict get $capacitance $pin fall]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        lappend lines "            clock : \"[expr {$pin eq $clock ? "true" : "false"}]\";"
        lappend lines "            direction : \"input\";"
        lappend lines "            fall_capacitance : [number $fall];"
        lappend lines "            internal_power () \{"
        foreach power_edge {fall rise} {
            lappend lines {*}[table1 16 ${power_edge}_power $input_power_template $slews [dict get $power $pin $power_edge]]
        }
        lappend lines "            \}"
        lappend lines "            max_transition : [number [lindex $slews end]];"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        lappend lines "            rise_capacitance : [number $rise];"
        if {$pin eq $clock} {
            set widths [dict get $figures pulse]
            set high [expr {$edge eq "rising" ? "high" : "low"}]
            set low [expr {$edge eq "rising" ? "low" : "high"}]
            lappend lines "            timing () \{"
            lappend lines {*}[table1 16 fall_constraint [pulse_template $pulse_slews] $pulse_slews [dict get $widths $low]]
            lappend lines "                related_pin : \"$clock\";"
            lappend lines {*}[table1 16 rise_constraint [pulse_template $pulse_slews] $pulse_slews [dict get $widths $high]]
            lappend lines "                timing_type : \"min_pulse_width\";" "            \}"
        } else {
            foreach kind {setup hold} {
                set constraint [dict get $figures constraint $kind]
                set clock_slews [dict get $constraint clock]
                set data_slews [dict get $constraint data]
                lappend lines "            timing () \{"
                foreach data_edge {fall rise} {
                    lappend lines {*}[table 16 ${data_edge}_constraint [constraint_template $clock_slews $data_slews] \
                        $clock_slews $data_slews [dict get $constraint $data_edge]]
                    if {$data_edge eq "fall"} {
                        lappend lines "                related_pin : \"$clock\";"
                    }
                }
                lappend lines "                timing_type : \"${kind}_$edge\";" "            \}"
            }
        }
        lappend lines "        \}"
    }

    # The output, with its energy and delay from the clock edge
    set tables [dict get $figures clock tables]
    foreach output [dict get $description outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";"
        lappend lines "            function : \"[dict get $description functions $output]\";"
        lappend lines "            internal_power () \{"
        lappend lines {*}[table 16 fall_power $power_template $slews $loads [dict get $tables fall energy]]
        lappend lines "                related_pin : \"$clock\";"
        lappend lines {*}[table 16 rise_power $power_template $slews $loads [dict get $tables rise energy]]
        lappend lines "            \}"
        lappend lines "            max_capacitance : [number [lindex $loads end]];"
        lappend lines "            max_transition : [number [lindex $slews end]];"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        lappend lines "            timing () \{"
        lappend lines {*}[table 16 cell_fall $delay_template $slews $loads [dict get $tables fall delay]]
        lappend lines {*}[table 16 cell_rise $delay_template $slews $loads [dict get $tables rise delay]]
        lappend lines {*}[table 16 fall_transition $delay_template $slews $loads [dict get $tables fall slew]]
        lappend lines "                related_pin : \"$clock\";"
        lappend lines {*}[table 16 rise_transition $delay_template $slews $loads [dict get $tables rise slew]]
        lappend lines "                timing_sense : \"non_unate\";" "                timing_type : \"${edge}_edge\";" "            \}"
        lappend lines "        \}"
    }
    return $lines
}

# Write a whole library for one corner
proc liberty::library {name corner cells slews {pulse_slews ""}} {
    variable delay_template
    variable power_template
    variable input_power_template

    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set conditions [regsub {^[^_]+_} $name {}]
    set lines [list "/* Generated by char/char.tcl from the extracted netlists and the arc description of each cell, do not edit */"]
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology(\"cmos\");" "    delay_model : \"table_lookup\";"
    lappend lines "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    leakage_power_unit : \"1nW\";"
    lappend lines "    current_unit : \"1mA\";" "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    capacitive_load_unit(1.0000000000, \"pf\");"
    lappend lines "    default_cell_leakage_power : 0.0000000000;" "    default_fanout_load : 1.0000000000;"
    lappend lines "    default_inout_pin_cap : 0.0000000000;" "    default_input_pin_cap : 0.0000000000;"
    lappend lines "    default_max_transition : [number [lindex $slews end]];" "    default_output_pin_cap : 0.0000000000;"
    lappend lines "    default_operating_conditions : \"$conditions\";"
    lappend lines "    operating_conditions (\"$conditions\") \{"
    lappend lines "        voltage : [number $vdd];" "        process : 1.0000000000;"
    lappend lines "        temperature : [number $temp];" "        tree_type : \"balanced_tree\";" "    \}"

    # Table templates
    set indices {"1, 2, 3, 4, 5"}
    lappend lines "    power_lut_template (\"$power_template\") \{"
    lappend lines "        variable_1 : \"input_transition_time\";" "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1($indices);" "        index_2($indices);" "    \}"
    lappend lines "    lu_table_template (\"$delay_template\") \{"
    lappend lines "        variable_1 : \"input_net_transition\";" "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1($indices);" "        index_2($indices);" "    \}"
    set shapes [dict create]
    foreach entry $cells {
        if {[arcs::flop_of [dict get $entry description]] eq ""} {
            continue
        }
        foreach kind {setup hold} {
            set constraint [dict get $entry flop constraint $kind]
            set shape [list [llength [dict get $constraint clock]] [llength [dict get $constraint data]]]
            dict set shapes [constraint_template [dict get $constraint clock] [dict get $constraint data]] $shape
        }
    }
    if {[dict size $shapes] > 0} {
        lappend lines "    power_lut_template (\"$input_power_template\") \{"
        lappend lines "        variable_1 : \"input_transition_time\";" "        index_1($indices);" "    \}"
        foreach template [lsort -dictionary [dict keys $shapes]] {
            lassign [dict get $shapes $template] rows columns
            lappend lines "    lu_table_template (\"$template\") \{"
            lappend lines "        variable_1 : \"related_pin_transition\";" "        variable_2 : \"constrained_pin_transition\";"
            lappend lines "        index_1([placeholders $rows]);" "        index_2([placeholders $columns]);" "    \}"
        }
        lappend lines "    lu_table_template (\"[pulse_template $pulse_slews]\") \{"
        lappend lines "        variable_1 : \"related_pin_transition\";" "        index_1([placeholders [llength $pulse_slews]]);" "    \}"
    }

    # Supplies and trip points
    foreach {pin level} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map(\"$pin\", [number $level]);"
    }
    lappend lines "    input_threshold_pct_fall : [number $deck::input_threshold];"
    lappend lines "    input_threshold_pct_rise : [number $deck::input_threshold];"
    lappend lines "    nom_process : 1.0000000000;" "    nom_temperature : [number $temp];" "    nom_voltage : [number $vdd];"
    lappend lines "    output_threshold_pct_fall : [number $deck::output_threshold];"
    lappend lines "    output_threshold_pct_rise : [number $deck::output_threshold];"
    lappend lines "    slew_derate_from_library : 1.0000000000;"
    lappend lines "    slew_lower_threshold_pct_fall : [number $deck::slew_lower];"
    lappend lines "    slew_lower_threshold_pct_rise : [number $deck::slew_lower];"
    lappend lines "    slew_upper_threshold_pct_fall : [number $deck::slew_upper];"
    lappend lines "    slew_upper_threshold_pct_rise : [number $deck::slew_upper];"

    foreach entry $cells {
        lappend lines {*}[cell $entry $slews $pulse_slews]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
