# Arc descriptions and the events that measure them

namespace eval arcs {}

# Read a cell's arc description
proc arcs::load {path cell} {
    if {![file readable $path]} {
        error "$cell: cannot read the arc description $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set description [dict create cell $cell inputs {} outputs {} functions {} state {} flop {} storage {} drive 1]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text}]} {
            error "$cell: $path line $number cannot be read: '$text'"
        }
        set words [lassign $text command]
        switch -- $command {
            input {
                if {[llength $words] == 0} {
                    error "$cell: $path line $number names no input"
                }
                foreach pin $words {
                    check_name $cell $path $number $pin
                    dict lappend description inputs $pin
                }
            }
            output {
                if {[llength $words] != 2} {
                    error "$cell: $path line $number: an output takes a pin and its function"
                }
                lassign $words pin function
                check_name $cell $path $number $pin
                dict lappend description outputs $pin
                dict set description functions $pin $function
            }
            state {
                if {[llength $words] != 3} {
                    error "$cell: $path line $number: a state takes its node, its inputs and its table"
                }
                lassign $words node inputs table
                check_name $cell $path $number $node
                dict set description state [dict create node $node inputs $inputs rows [read_table $cell $path $number $inputs $table] table $table]
            }
            flop {
                dict set description flop [read_flop $cell $path $number $words]
            }
            storage {
                if {[llength $words] < 2} {
                    error "$cell: $path line $number: storage takes a latch name and its nodes"
                }
                set nodes [lassign $words latch]
                check_name $cell $path $number $latch
                if {[dict exists $description storage $latch]} {
                    error "$cell: $path line $number: latch '$latch' is named twice"
                }
                foreach node $nodes {
                    check_name $cell $path $number [string trimleft $node !]
                }
                dict set description storage $latch $nodes
            }
            drive {
                if {[llength $words] != 1 || ![string is double -strict [lindex $words 0]] || [lindex $words 0] <= 0} {
                    error "$cell: $path line $number: drive takes one positive number"
                }
                dict set description drive [lindex $words 0]
            }
            default {
                error "$cell: $path line $number: unknown command '$command'"
            }
        }
    }
    if {[llength [dict get $description outputs]] == 0} {
        error "$cell: $path names no output"
    }
    set flop [dict get $description flop]
    if {$flop ne ""} {
        if {[dict get $description state] ne ""} {
            error "$cell: $path has both a state table and a flop"
        }
        foreach key {clock data} {
            if {[dict get $flop $key] ni [dict get $description inputs]} {
                error "$cell: the flop's $key pin '[dict get $flop $key]' is no input"
            }
        }
        if {[dict get $flop clock] eq [dict get $flop data]} {
            error "$cell: the flop's clock and data are the same pin"
        }
        foreach latch {master slave} {
            if {![dict exists $description storage $latch]} {
                error "$cell: $path names no $latch storage nodes for the flop"
            }
        }
        foreach latch [dict keys [dict get $description storage]] {
            if {$latch ni {master slave}} {
                error "$cell: a flop's latches are master and slave, not '$latch'"
            }
        }
    }

    # Try every function once, so that a garbled one stops here
    set values [dict create]
    foreach pin [dict get $description inputs] {
        dict set values $pin 0
    }
    set state [dict get $description state]
    if {$state ne ""} {
        foreach pin [dict get $state inputs] {
            if {$pin ni [dict get $description inputs]} {
                error "$cell: the state table reads '$pin', which is no input"
            }
        }
        dict set values [dict get $state node] 0
    }
    if {$flop ne ""} {
        evaluate $cell [dict get $flop next] $values
        dict set values [dict get $flop node] 0
        dict set values [dict get $flop inverse] 1
    }
    foreach pin [dict get $description outputs] {
        evaluate $cell [dict get $description functions $pin] $values
    }
    return $description
}

# Read a flop line: the state node and its inverse, then clock, edge, data and next state
proc arcs::read_flop {cell path number words} {
    if {[llength $words] != 10} {
        error "$cell: $path line $number: a flop takes its node, its inverse and the pairs clock, edge, data and next"
    }
    set pairs [lassign $words node inverse]
    check_name $cell $path $number $node
    check_name $cell $path $number $inverse
    if {$node eq $inverse} {
        error "$cell: $path line $number: the flop's node and its inverse are both '$node'"
    }
    set flop [dict create node $node inverse $inverse]
    foreach {key value} $pairs {
        if {$key ni {clock edge data next} || [dict exists $flop $key]} {
            error "$cell: $path line $number: '$key' is no flop key or is given twice"
        }
        dict set flop $key $value
    }
    check_name $cell $path $number [dict get $flop clock]
    check_name $cell $path $number [dict get $flop data]
    if {[dict get $flop edge] ni {rise fall}} {
        error "$cell: $path line $number: the clock edge is rise or fall, not '[dict get $flop edge]'"
    }
    return $flop
}

# Give a description's flop, or nothing for a description written without one
proc arcs::flop_of {description} {
    return [expr {[dict exists $description flop] ? [dict get $description flop] : ""}]
}

# Refuse a pin name that Liberty and SPICE cannot both carry
proc arcs::check_name {cell path number name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$cell: $path line $number: '$name' is no pin name"
    }
}

# Read a Liberty state table: input levels, present state, next state
proc arcs::read_table {cell path number inputs table} {
    set rows {}
    foreach row [split $table ,] {
        set fields [split $row :]
        if {[llength $fields] != 3} {
            error "$cell: $path line $number: state row '[string trim $row]' needs inputs : state : next"
        }
        lassign $fields levels present next
        set levels [regexp -all -inline {\S+} $levels]
        set present [string trim $present]
        set next [string trim $next]
        if {[llength $levels] != [llength $inputs]} {
            error "$cell: $path line $number: state row '[string trim $row]' has [llength $levels] levels for [llength $inputs] inputs"
        }
        foreach level $levels {
            if {$level ni {L H -}} {
                error "$cell: $path line $number: '$level' is no input level"
            }
        }
        if {$present ni {L H -} || $next ni {L H N}} {
            error "$cell: $path line $number: state row '[string trim $row]' has a level this reader does not know"
        }
        lappend rows [list $levels $present $next]
    }
    return $rows
}

# Evaluate a Liberty function on 0 and 1 values
proc arcs::evaluate {cell function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()*+]|\S} $function]
    if {[llength $tokens] == 0} {
        error "$cell: empty function"
    }
    set text ""
    foreach token $tokens {
        if {[dict exists $values $token]} {
            append text " " [dict get $values $token]
        } elseif {$token in {0 1 ( ) ! ^}} {
            append text " " $token
        } elseif {$token in {& *}} {
            append text " &&"
        } elseif {$token in {| +}} {
            append text " ||"
        } else {
            error "$cell: function '$function' has '$token', which is neither a pin nor an operator"
        }
    }
    if {[catch {expr $text} value]} {
        error "$cell: function '$function' cannot be evaluated"
    }
    return [expr {$value ? 1 : 0}]
}

# Give the next state, or the present one if the table holds it
proc arcs::next_state {description vector present} {
    set state [dict get $description state]
    if {$state eq ""} {
        return ""
    }
    foreach row [dict get $state rows] {
        lassign $row levels row_present next
        set match 1
        foreach pin [dict get $state inputs] level $levels {
            if {$level ne "-" && $level ne [lindex {L H} [dict get $vector $pin]]} {
                set match 0
                break
            }
        }
        if {$match && $row_present ne "-" && $row_present ne [lindex {L H} $present]} {
            set match 0
        }
        if {$match} {
            return [expr {$next eq "N" ? $present : ($next eq "H" ? 1 : 0)}]
        }
    }
    error "[dict get $description cell]: the state table has no row for [dict get $vector] with state $present"
}

# Give an output's level
proc arcs::output_level {description output vector present} {
    set values $vector
    set state [dict get $description state]
    if {$state ne ""} {
        dict set values [dict get $state node] $present
    }
    set flop [flop_of $description]
    if {$flop ne ""} {
        dict set values [dict get $flop node] $present
        dict set values [dict get $flop inverse] [expr {1 - $present}]
    }
    return [evaluate [dict get $description cell] [dict get $description functions $output] $values]
}

# List every assignment of some pins, the first pin changing slowest
proc arcs::assignments {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set longer {}
        foreach partial $result {
            foreach level {0 1} {
                lappend longer [dict merge $partial [dict create $pin $level]]
            }
        }
        set result $longer
    }
    return $result
}

# Put a vector's pins in the cell's input order, so that equal vectors compare equal
proc arcs::ordered {inputs vector} {
    set result [dict create]
    foreach pin $inputs {
        dict set result $pin [dict get $vector $pin]
    }
    return $result
}

# Write a condition on some pins as Liberty does
proc arcs::condition {vector} {
    set terms {}
    dict for {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Find every input edge that moves an output, with its side state
proc arcs::events {description pin} {
    set inputs [dict get $description inputs]
    if {$pin ni $inputs} {
        error "[dict get $description cell]: '$pin' is no input"
    }
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set stateful [expr {[dict get $description state] ne ""}]
    set presents [expr {$stateful ? {0 1} : {""}}]
    set result {}
    foreach output [dict get $description outputs] {
        foreach side [assignments $others] {
            foreach edge {rise fall} {
                set before [expr {$edge eq "rise" ? 0 : 1}]
                foreach present $presents {
                    set vector [ordered $inputs [dict merge $side [dict create $pin $before]]]
                    if {$stateful && [next_state $description $vector $present] != $present} {
                        continue
                    }
                    set after_vector [ordered $inputs [dict merge $side [dict create $pin [expr {1 - $before}]]]]
                    set after [next_state $description $after_vector $present]
                    set from [output_level $description $output $vector $present]
                    set to [output_level $description $output $after_vector $after]
                    if {$from == $to} {
                        continue
                    }
                    lappend result [dict create pin $pin output $output edge $edge \
                        out_edge [expr {$to ? "rise" : "fall"}] side $side present $present \
                        vector $vector after_vector $after_vector after $after \
                        when [expr {$stateful ? [condition $side] : ""}]]
                }
            }
        }
    }
    return $result
}

# Give the timing sense of a group of events
proc arcs::sense {events} {
    set same 0
    set opposite 0
    foreach event $events {
        if {[dict get $event edge] eq [dict get $event out_edge]} {
            incr same
        } else {
            incr opposite
        }
    }
    if {$same && $opposite} {
        return non_unate
    }
    return [expr {$same ? "positive_unate" : "negative_unate"}]
}

# Find a state from which the inputs set the state whatever it was
proc arcs::start {description vector} {
    if {[dict get $description state] eq ""} {
        return [list $vector ""]
    }
    foreach candidate [assignments [dict get $description inputs]] {
        set low [next_state $description $candidate 0]
        if {$low == [next_state $description $candidate 1]} {
            return [list $candidate $low]
        }
    }
    error "[dict get $description cell]: no input vector sets the state"
}

# Find the input vectors that lead from one state to another, one input at a time
proc arcs::path {description from_vector from_state to_vector to_state} {
    if {[dict get $description state] eq ""} {
        return [expr {$from_vector eq $to_vector ? {} : [list $to_vector]}]
    }
    set inputs [dict get $description inputs]
    set goal [list $to_vector $to_state]
    set queue [list [list $from_vector $from_state {}]]
    set seen [list [list $from_vector $from_state]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue head]
        lassign $head vector state steps
        if {[list $vector $state] eq $goal} {
            return $steps
        }
        foreach pin $inputs {
            set next_vector [dict replace $vector $pin [expr {1 - [dict get $vector $pin]}]]
            set next [next_state $description $next_vector $state]
            if {[list $next_vector $next] in $seen} {
                continue
            }
            lappend seen [list $next_vector $next]
            lappend queue [list $next_vector $next [concat $steps [list $next_vector]]]
        }
    }
    error "[dict get $description cell]: no input sequence reaches [dict get $to_vector] with state $to_state"
}

# Lay out the steps of one family: every event of one input, each after the steps that prepare it
proc arcs::sequence {description events} {
    if {[llength $events] == 0} {
        error "[dict get $description cell]: no event to measure"
    }
    set first [lindex $events 0]
    lassign [start $description [dict get $first vector]] vector state
    set steps [list [dict create vector $vector event ""]]
    set index 0
    foreach event $events {
        foreach step [path $description $vector $state [dict get $event vector] [dict get $event present]] {
            lappend steps [dict create vector $step event ""]
        }
        lappend steps [dict create vector [dict get $event after_vector] event $index]
        set vector [dict get $event after_vector]
        set state [dict get $event after]
        incr index
    }
    return $steps
}
