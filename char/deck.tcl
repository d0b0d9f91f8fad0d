# ngspice decks for the characteriser

namespace eval deck {
    # Trip points, in percent of the supply, shared with the Liberty header
    variable input_threshold 50
    variable output_threshold 50
    variable slew_lower 20
    variable slew_upper 80

    # Table index: input slews in ns, loads in pF for a drive of 1
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.0005 0.002 0.008 0.03 0.12}

    # Time for an output to settle after its input ramp: a floor plus ns per pF of load over drive
    variable settle_floor_ns 1.0
    variable settle_ns_per_pf 80.0

    # An output whose step ends farther than this share of the supply from its rail has not settled
    variable settle_band 0.02

    # A logic level at a leakage state must lie within this share of the supply of its rail
    variable logic_band 0.1

    variable last_line "char: deck done"
}

# Read a subcircuit's ports from a netlist
proc deck::ports {path cell} {
    if {![file readable $path]} {
        error "$cell: cannot read the netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines before looking for the header
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $text -> ports]} {
        error "$cell: the netlist $path has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Check that the netlist carries every pin of the arc description and the four supplies
proc deck::check_pins {description ports} {
    set cell [dict get $description cell]
    set upper [string toupper $ports]
    foreach pin [concat [dict get $description inputs] [dict get $description outputs] {VPWR VGND VPB VNB}] {
        if {[string toupper $pin] ni $upper} {
            error "$cell: the arc description names pin $pin, which the netlist lacks (ports: $ports)"
        }
    }
    foreach port $upper {
        if {$port ni [string toupper [concat [dict get $description inputs] [dict get $description outputs] {VPWR VGND VPB VNB}]]} {
            error "$cell: the netlist has port $port, which the arc description does not name"
        }
    }
}

# Name the net that a port drives in a deck
proc deck::net {port} {
    switch -- [string toupper $port] {
        VPWR - VPB {return vpwr}
        VGND - VNB {return 0}
        default {return pin_[string tolower $port]}
    }
}

# Give the loads of a cell's table
proc deck::cell_loads {description} {
    variable loads
    set drive [dict get $description drive]
    set result {}
    foreach load $loads {
        lappend result [expr {$load * $drive}]
    }
    return $result
}

# Give one table point's timing in seconds: full ramp, step, largest time step
proc deck::timing {slew_ns load_pf drive} {
    variable slew_lower
    variable slew_upper
    variable settle_floor_ns
    variable settle_ns_per_pf
    set ramp [expr {$slew_ns * 1e-9 * 100.0 / ($slew_upper - $slew_lower)}]
    set step [expr {$ramp + ($settle_floor_ns + $settle_ns_per_pf * $load_pf / $drive) * 1e-9}]
    set largest [expr {min(10e-12, max(0.5e-12, $ramp / 20.0))}]
    return [list $ramp $step $largest]
}

# Write the head of a deck: title, models, netlist, supply and cell
proc deck::head {title models netlist corner description ports params} {
    set lines [list "* $title" {*}$models ".include [file normalize $netlist]"]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd] $params"
    lappend lines "vsupply vpwr 0 {vdd}"
    set nodes {}
    foreach port $ports {
        lappend nodes [net $port]
    }
    lappend lines "xdut $nodes [dict get $description cell]"
    return $lines
}

# Write a piecewise-linear source that follows one input through the steps
proc deck::pwl {steps pin} {
    set level [dict get [lindex $steps 0] vector $pin]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set index 1} {$index < [llength $steps]} {incr index} {
        set next [dict get [lindex $steps $index] vector $pin]
        if {$next == $level} {
            continue
        }
        lappend points "{$index*st}" [expr {$level ? "{vdd}" : 0}]
        lappend points "{$index*st+rm}" [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Write the deck of one input: every table point runs the whole sequence of steps
proc deck::delay {description corner models netlist ports pin events steps} {
    variable slews
    variable output_threshold
    variable slew_lower
    variable slew_upper
    variable last_line

    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    set lines [head "$cell $pin at [dict get $corner name]" $models $netlist $corner $description $ports "st=1e-9 rm=1e-10 cl=1e-15"]
    foreach input [dict get $description inputs] {
        lappend lines "v_[string tolower $input] [net $input] 0 [pwl $steps $input]"
    }
    foreach output [dict get $description outputs] {
        lappend lines "c_[string tolower $output] [net $output] 0 {cl}"
    }
    lappend lines ".control" "set num_threads=1"

    set loads [cell_loads $description]
    set drive [dict get $description drive]
    set count [llength $steps]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lassign [timing [lindex $slews $i] [lindex $loads $j] $drive] ramp step largest
            lappend lines [format "alterparam st=%.6g" $step] [format "alterparam rm=%.6g" $ramp]
            lappend lines [format "alterparam cl=%.6g" [expr {[lindex $loads $j] * 1e-12}]] "reset"
            lappend lines [format "tran %.6g %.6g 0 %.6g" $largest [expr {$count * $step + 10 * $largest}] $largest]
            for {set k 0} {$k < $count} {incr k} {
                set number [dict get [lindex $steps $k] event]
                if {$number eq ""} {
                    continue
                }
                set event [lindex $events $number]
                set node "v([net [dict get $event output]])"
                set direction [dict get $event out_edge]
                set start [format %.6g [expr {$k * $step}]]
                set end [format %.6g [expr {($k + 1) * $step}]]
                set quiet [format %.6g [expr {($k + 0.9) * $step}]]
                set source "v_[string tolower [dict get $event pin]]"
                lappend lines [format "meas tran d%d when %s=%.6g %s=1 td=%s" $number $node [expr {$vdd * $output_threshold / 100.0}] $direction $start]
                lappend lines [format "meas tran a%d when %s=%.6g %s=1 td=%s" $number $node [expr {$vdd * $slew_lower / 100.0}] $direction $start]
                lappend lines [format "meas tran b%d when %s=%.6g %s=1 td=%s" $number $node [expr {$vdd * $slew_upper / 100.0}] $direction $start]
                lappend lines "meas tran q$number integ i(vsupply) from=$start to=$end"
                lappend lines "meas tran c$number integ i($source) from=$start to=$end"
                lappend lines "meas tran l$number avg i(vsupply) from=$quiet to=$end"
                lappend lines "meas tran f$number find $node at=$end"
                lappend lines "echo \"char: point $i $j $number \$&d$number \$&a$number \$&b$number \$&q$number \$&c$number \$&l$number \$&f$number\""
            }
        }
    }
    lappend lines "echo \"$last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# List the leakage states: every input vector, and each state that it holds
proc deck::leakage_states {description} {
    set result {}
    set stateful [expr {[dict get $description state] ne ""}]
    foreach vector [arcs::assignments [dict get $description inputs]] {
        if {[arcs::flop_of $description] ne ""} {
            lappend result [list $vector 0] [list $vector 1]
            continue
        }
        if {!$stateful} {
            lappend result [list $vector ""]
            continue
        }
        foreach present {0 1} {
            if {[arcs::next_state $description $vector $present] == $present} {
                lappend result [list $vector $present]
            }
        }
    }
    return $result
}

# Write the deck that takes the operating point of every leakage state
proc deck::leakage {description corner models netlist ports states} {
    variable last_line

    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    set params {}
    foreach input [dict get $description inputs] {
        lappend params "lv_[string tolower $input]=0"
    }
    foreach output [dict get $description outputs] {
        lappend params "ns_[string tolower $output]=0"
    }
    set stored [storage_nodes $description]
    for {set slot 0} {$slot < [llength $stored]} {incr slot} {
        lappend params "nk_$slot=0"
    }
    set lines [head "$cell leakage at [dict get $corner name]" $models $netlist $corner $description $ports [join $params]]
    foreach input [dict get $description inputs] {
        lappend lines "v_[string tolower $input] [net $input] 0 {lv_[string tolower $input]}"
    }

    # Steer each output to its expected level, because a held state has two solutions
    set probes {}
    foreach output [dict get $description outputs] {
        lappend lines ".nodeset v([net $output])={ns_[string tolower $output]}"
        lappend probes "\$&v([net $output])"
    }
    set slot 0
    foreach entry $stored {
        lappend lines ".nodeset v(xdut.[lindex $entry 1])={nk_$slot}"
        incr slot
    }
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach state $states {
        lassign $state vector present
        dict for {pin level} $vector {
            lappend lines "alterparam lv_[string tolower $pin]=[expr {$level * $vdd}]"
        }
        foreach output [dict get $description outputs] {
            set level [arcs::output_level $description $output $vector $present]
            lappend lines "alterparam ns_[string tolower $output]=[expr {$level * $vdd}]"
        }
        set slot 0
        foreach entry $stored {
            lassign $entry latch node inverted
            set level [stored_level $description $latch $vector $present]
            lappend lines "alterparam nk_$slot=[expr {($inverted ? 1 - $level : $level) * $vdd}]"
            incr slot
        }
        lappend lines "reset" "op" "let leak = i(vsupply)"
        lappend lines "echo \"char: leak $index \$&leak [join $probes]\""
        incr index
    }
    lappend lines "echo \"$last_line\"" ".endc" ".end"
    return [join $lines \n]\n
}

# List a flop's storage nodes: latch, node and whether it holds the inverse
proc deck::storage_nodes {description} {
    if {[arcs::flop_of $description] eq ""} {
        return {}
    }
    set result {}
    dict for {latch nodes} [dict get $description storage] {
        foreach node $nodes {
            lappend result [list $latch [string trimleft $node !] [string match !* $node]]
        }
    }
    return $result
}

# Give the level a flop's latch holds in a leakage state: the slave holds the state, and the master
# holds it while the clock is past its active edge and follows the next state otherwise
proc deck::stored_level {description latch vector present} {
    set flop [dict get $description flop]
    if {$latch eq "slave"} {
        return $present
    }
    if {$latch ne "master"} {
        error "[dict get $description cell]: latch '$latch' is neither master nor slave"
    }
    set active [expr {[dict get $flop edge] eq "rise" ? 1 : 0}]
    if {[dict get $vector [dict get $flop clock]] == $active} {
        return $present
    }
    return [arcs::evaluate [dict get $description cell] [dict get $flop next] $vector]
}

# Read the result lines of a deck: the prefix and tag, then a fixed count of numbers
proc deck::results {output tag count {prefix char}} {
    set rows {}
    set skip [expr {1 + [llength $tag]}]
    foreach line [split $output \n] {
        if {![string match "$prefix: $tag *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] $skip end]
        if {[llength $fields] != $count} {
            error "ngspice line '$line' has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase "*nan*" $field] || [string match -nocase "*inf*" $field]} {
                error "ngspice line '$line' has '$field', which is no number"
            }
        }
        lappend rows $fields
    }
    return $rows
}
