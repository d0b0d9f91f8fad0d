# Liberty reader

namespace eval libread {
    # Comments, strings, line joins, punctuation, words, then anything else
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\\r?\n|[{}();:,]|[^\s{}();:,"\\]+|\S}
    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}
}

# Give the line of a character offset in the library's text
proc libread::line {library offset} {
    return [expr {[regexp -all \n [string range [dict get $library text] 0 $offset]] + 1}]
}

proc libread::fail {library offset message} {
    error "[dict get $library path] line [line $library $offset]: $message"
}

# Split text into tokens: {kind text offset}, with offsets counted from base
proc libread::tokens {library text base} {
    variable token_pattern
    set result {}
    foreach span [regexp -all -indices -inline $token_pattern $text] {
        lassign $span first last
        set word [string range $text $first $last]
        set offset [expr {$base + $first}]
        set first [string index $word 0]
        if {[string match "/\\**" $word]} {
            if {[string length $word] < 4 || ![string match "*\\*/" $word]} {
                fail $library $offset "a comment does not close"
            }
        } elseif {$first eq "\\"} {
            if {![regexp {^\\\r?\n$} $word]} {
                fail $library $offset "stray '\\'"
            }
        } elseif {$first eq "\""} {
            if {[string length $word] < 2 || [string index $word end] ne "\""} {
                fail $library $offset "a string does not close"
            }
            lappend result [list string [string range $word 1 end-1] $offset]
        } elseif {$word in {( ) ; : ,} || $word eq "\{" || $word eq "\}"} {
            lappend result [list $word $word $offset]
        } else {
            lappend result [list word $word $offset]
        }
    }
    return $result
}

# Read statements from position until a closing brace, or the end when open
#
# Each statement is {attribute name value offset}, {complex name arguments offset}
# or {group name arguments body offset}.
proc libread::statements {library tokens position open} {
    set result {}
    set count [llength $tokens]
    while {1} {
        if {$position >= $count} {
            if {$open} {
                return [list $result $position]
            }
            set last [lindex $tokens end 2]
            fail $library [expr {$last eq "" ? 0 : $last}] "a group does not close"
        }
        lassign [lindex $tokens $position] kind text offset
        if {$kind eq "\}"} {
            # A library with no cell ends here
            if {$open && $position != $count - 1} {
                fail $library $offset "unexpected '\}'"
            }
            return [list $result [expr {$position + 1}]]
        }
        if {$kind ne "word"} {
            fail $library $offset "expected a name, found '$text'"
        }
        set name $text
        incr position
        lassign [lindex $tokens $position] kind - next
        if {$kind eq ":"} {
            # Simple attribute up to its semicolon
            set words {}
            incr position
            while {$position < $count && [lindex $tokens $position 0] in {word string}} {
                lappend words [lindex $tokens $position 1]
                incr position
            }
            if {[llength $words] == 0 || [lindex $tokens $position 0] ne ";"} {
                fail $library $offset "attribute $name has no value ending in ';'"
            }
            lappend result [list attribute $name [join $words] $offset]
            incr position
        } elseif {$kind eq "("} {
            # Arguments, then a group body or a semicolon
            set arguments {}
            set expect value
            incr position
            while {1} {
                if {$position >= $count} {
                    fail $library $offset "$name ( does not close"
                }
                lassign [lindex $tokens $position] kind text at
                incr position
                if {$kind eq ")"} {
                    if {$expect eq "value" && [llength $arguments] > 0} {
                        fail $library $at "$name ends its arguments with a comma"
                    }
                    break
                }
                if {$expect eq "value" && $kind in {word string}} {
                    lappend arguments $text
                    set expect comma
                } elseif {$expect eq "comma" && $kind eq ","} {
                    set expect value
                } else {
                    fail $library $at "unexpected '$text' in the arguments of $name"
                }
            }
            set kind [lindex $tokens $position 0]
            if {$kind eq "\{"} {
                lassign [statements $library $tokens [expr {$position + 1}] 0] body position
                lappend result [list group $name $arguments $body $offset]
            } elseif {$kind eq ";"} {
                lappend result [list complex $name $arguments $offset]
                incr position
            } else {
                fail $library $offset "$name (...) is followed by neither '\{' nor ';'"
            }
        } else {
            fail $library $offset "$name is followed by neither ':' nor '('"
        }
    }
}

# Open a Liberty file: its text and its library header, with the units checked
proc libread::load {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [dict create path $path text $text]

    # Read the library group up to its first cell
    if {![regexp -indices {\mlibrary\s*\(} $text span]} {
        error "$path has no library group"
    }
    set start [lindex $span 0]
    set stop [string length $text]
    if {[regexp -indices -start $start {\mcell\s*\(} $text span]} {
        set stop [lindex $span 0]
    }
    set tokens [tokens $library [string range $text $start [expr {$stop - 1}]] $start]
    set kinds [lmap token [lrange $tokens 0 4] {lindex $token 0}]
    if {$kinds ne [list word ( string ) "\{"] && $kinds ne [list word ( word ) "\{"]} {
        fail $library $start "the library group does not open as library (NAME) \{"
    }
    lassign [statements $library $tokens 5 1] header
    dict set library name [lindex $tokens 2 1]
    dict set library header $header

    # Check the units that every figure is read in
    foreach {attribute unit} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW} {
        set value [attribute $header $attribute]
        if {$value ne $unit} {
            error "$path gives $attribute as '$value', not $unit"
        }
    }
    set load [complex $header capacitive_load_unit]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]] || [lindex $load 0] != 1
            || [string tolower [lindex $load 1]] ne "pf"} {
        error "$path gives capacitive_load_unit as '[join $load {, }]', not 1 pf"
    }
    return $library
}

# Give the one value of a simple attribute, or "" when it is absent
proc libread::attribute {body name} {
    return [single $body attribute $name "attribute $name"]
}

# Give the arguments of the one complex attribute of that name, or "" when it is absent
proc libread::complex {body name} {
    return [single $body complex $name $name]
}

proc libread::single {body kind name label} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            lappend found [lindex $statement 2]
        }
    }
    if {[llength $found] > 1} {
        error "$label is given [llength $found] times"
    }
    return [lindex $found 0]
}

# List the groups of one kind, each as {arguments body offset}
proc libread::groups {body name} {
    set result {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend result [lrange $statement 2 4]
        }
    }
    return $result
}

# Read one cell group by name
proc libread::cell {library name} {
    set text [dict get $library text]
    set path [dict get $library path]
    set pattern "\\mcell\\s*\\(\\s*\"?[regsub -all {[^A-Za-z0-9_]} $name {\\&}]\"?\\s*\\)\\s*\\\{"
    set spans [regexp -all -indices -inline $pattern $text]
    if {[llength $spans] == 0} {
        error "$path has no cell $name"
    }
    if {[llength $spans] > 1} {
        error "$path has the cell $name [llength $spans] times"
    }

    # The cell ends before the next cell starts
    lassign [lindex $spans 0] start open
    set stop [string length $text]
    if {[regexp -indices -start [expr {$open + 1}] {\mcell\s*\(} $text span]} {
        set stop [lindex $span 0]
    }
    set tokens [tokens $library [string range $text [expr {$open + 1}] [expr {$stop - 1}]] [expr {$open + 1}]]
    if {[catch {statements $library $tokens 0 0} outcome]} {
        error "cell $name: $outcome"
    }
    lassign $outcome body position
    if {$position < [llength $tokens] && [lindex $tokens $position 0] ne "\}"} {
        fail $library [lindex $tokens $position 2] "cell $name: unexpected '[lindex $tokens $position 1]' after the cell"
    }
    return [dict create name $name offset $start body $body]
}

# Read a number as Liberty writes it
proc libread::number {library offset what word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $word]]} {
        fail $library $offset "$what has '$word', which is no number"
    }
    return [expr {double([string trim $word])}]
}

# Read an index as a rising list of numbers
proc libread::index {library offset what text} {
    set values {}
    foreach field [split $text ,] {
        lappend values [number $library $offset $what $field]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            fail $library $offset "$what does not rise at point [expr {$i + 1}]"
        }
    }
    return $values
}

# Find the template group that a table names in the library header
proc libread::template {library group what} {
    lassign $group arguments body offset
    set template [lindex $arguments 0]
    set definition ""
    foreach kind {lu_table_template power_lut_template} {
        foreach candidate [groups [dict get $library header] $kind] {
            if {[lindex $candidate 0 0] eq $template} {
                set definition [lindex $candidate 1]
            }
        }
    }
    if {$definition eq ""} {
        fail $library $offset "$what uses the template '$template', which the library does not define"
    }
    return $definition
}

# Read a two-dimensional table over input slew (ns) and load (pF)
proc libread::table {library group what} {
    variable slew_variables
    variable load_variables
    lassign $group arguments body offset

    # The template names what each index means
    set definition [template $library $group $what]
    set first [attribute $definition variable_1]
    set second [attribute $definition variable_2]
    if {$first ni $slew_variables || $second ni $load_variables} {
        fail $library $offset "$what is a table over '$first' and '$second', not input slew and load"
    }

    set indices {}
    foreach name {index_1 index_2} {
        set argument [complex $body $name]
        if {[llength $argument] != 1} {
            fail $library $offset "$what has no single $name"
        }
        lappend indices [index $library $offset "$name of $what" [lindex $argument 0]]
    }
    lassign $indices slews loads
    set rows [complex $body values]
    if {[llength $rows] != [llength $slews]} {
        fail $library $offset "$what has [llength $rows] rows of values for [llength $slews] points of index_1"
    }
    set values {}
    set number 0
    foreach row $rows {
        incr number
        set numbers {}
        foreach field [split $row ,] {
            lappend numbers [number $library $offset "row $number of $what" $field]
        }
        if {[llength $numbers] != [llength $loads]} {
            fail $library $offset "$what has [llength $numbers] values in row $number for [llength $loads] points of index_2"
        }
        lappend values $numbers
    }
    return [dict create slews $slews loads $loads values $values]
}

# Find the span of an index that holds a value; a value outside is an error
proc libread::bracket {points value what} {
    set last [expr {[llength $points] - 1}]
    if {$value < [lindex $points 0] || $value > [lindex $points end]} {
        error "$what [format %g $value] lies outside the table's [format %g [lindex $points 0]] to [format %g [lindex $points end]]"
    }
    if {$last == 0} {
        return {0 0 0.0}
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $points $i+1]} {
            break
        }
    }
    set low [lindex $points $i]
    set high [lindex $points $i+1]
    return [list $i [expr {$i + 1}] [expr {($value - $low) / ($high - $low)}]]
}

# Interpolate a table bilinearly at an input slew (ns) and load (pF)
proc libread::interpolate {table slew load} {
    lassign [bracket [dict get $table slews] $slew "input slew"] i1 i2 u
    lassign [bracket [dict get $table loads] $load "load"] j1 j2 v
    set values [dict get $table values]
    set a [lindex $values $i1 $j1]
    set b [lindex $values $i1 $j2]
    set c [lindex $values $i2 $j1]
    set d [lindex $values $i2 $j2]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Name each table variable by what the caller gives for it
namespace eval libread {
    variable axis_names {
        input_net_transition slew input_transition_time slew total_output_net_capacitance load
        related_pin_transition related constrained_pin_transition constrained
    }
}

# Interpolate a table of one or two variables at a point, given as a dict of slew, load, related or constrained
proc libread::lookup {library group what point} {
    variable axis_names
    lassign $group arguments body offset

    # Read the template's variables
    set template [lindex $arguments 0]
    set definition [template $library $group $what]
    set axes {}
    foreach name {variable_1 variable_2} {
        set variable [attribute $definition $name]
        if {$variable eq ""} {
            break
        }
        if {![dict exists $axis_names $variable]} {
            fail $library $offset "$what is a table over '$variable', which is not read"
        }
        set axis [dict get $axis_names $variable]
        if {![dict exists $point $axis]} {
            fail $library $offset "$what is a table over '$variable', but no $axis is given"
        }
        lappend axes $axis
    }
    if {[llength $axes] == 0} {
        fail $library $offset "$what uses the template '$template', which has no variable_1"
    }

    # Read the indices and the values
    set indices {}
    foreach name [lrange {index_1 index_2} 0 [llength $axes]-1] {
        set argument [complex $body $name]
        if {[llength $argument] != 1} {
            fail $library $offset "$what has no single $name"
        }
        lappend indices [index $library $offset "$name of $what" [lindex $argument 0]]
    }
    set rows [complex $body values]
    set expected [expr {[llength $axes] == 1 ? 1 : [llength [lindex $indices 0]]}]
    if {[llength $rows] != $expected} {
        fail $library $offset "$what has [llength $rows] rows of values for $expected"
    }
    set width [llength [lindex $indices end]]
    set values {}
    set number 0
    foreach row $rows {
        incr number
        set numbers [lmap field [split $row ,] {number $library $offset "row $number of $what" $field}]
        if {[llength $numbers] != $width} {
            fail $library $offset "$what has [llength $numbers] values in row $number for $width index points"
        }
        lappend values $numbers
    }

    # Interpolate, linearly along one variable or bilinearly along two
    if {[llength $axes] == 1} {
        set axis [lindex $axes 0]
        lassign [bracket [lindex $indices 0] [dict get $point $axis] "$axis of $what"] j1 j2 v
        set row [lindex $values 0]
        return [expr {(1 - $v) * [lindex $row $j1] + $v * [lindex $row $j2]}]
    }
    lassign $axes first second
    return [bilinear $indices $values [dict get $point $first] [dict get $point $second] "$first of $what" "$second of $what"]
}

# Interpolate rows of values over two indices bilinearly at a point
proc libread::bilinear {indices values first second {first_name "index_1"} {second_name "index_2"}} {
    lassign [bracket [lindex $indices 0] $first $first_name] i1 i2 u
    lassign [bracket [lindex $indices 1] $second $second_name] j1 j2 v
    set a [lindex $values $i1 $j1]
    set b [lindex $values $i1 $j2]
    set c [lindex $values $i2 $j1]
    set d [lindex $values $i2 $j2]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Read one table group as it stands: index_1, index_2 when present, and rows of values
proc libread::grid {library group what} {
    lassign $group arguments body offset
    set indices {}
    foreach name {index_1 index_2} {
        set argument [complex $body $name]
        if {$argument ne ""} {
            lappend indices [index $library $offset "$name of $what" [lindex $argument 0]]
        }
    }
    set rows {}
    foreach row [complex $body values] {
        lappend rows [lmap field [split $row ,] {number $library $offset $what $field}]
    }
    if {[llength $indices] == 0 || [llength $rows] != [expr {[llength $indices] == 2 ? [llength [lindex $indices 0]] : 1}]} {
        fail $library $offset "$what has [llength $rows] rows for its index"
    }
    set width [llength [lindex $indices end]]
    foreach row $rows {
        if {[llength $row] != $width} {
            fail $library $offset "$what has a row of [llength $row] values for $width index points"
        }
    }
    return [dict create indices $indices values $rows]
}

# Read a cell's timing tables of the given types, each with its rise and fall table and the pin it relates to
proc libread::timing_tables {path cell types} {
    set library [load $path]
    set body [dict get [libread::cell $library $cell] body]
    set result [dict create]
    foreach pin [groups $body pin] {
        foreach timing [groups [lindex $pin 1] timing] {
            set type [attribute [lindex $timing 1] timing_type]
            if {$type ni $types} {
                continue
            }
            if {[dict exists $result $type]} {
                fail $library [lindex $timing 2] "$cell has more than one $type group"
            }
            dict set result $type pin [lindex $pin 0 0]
            dict set result $type related [attribute [lindex $timing 1] related_pin]
            foreach {table key} {cell_rise rise cell_fall fall rise_constraint rise fall_constraint fall} {
                foreach group [groups [lindex $timing 1] $table] {
                    dict set result $type $key [grid $library $group "$table of $type in $cell"]
                }
            }
        }
    }
    foreach type $types {
        if {![dict exists $result $type rise] || ![dict exists $result $type fall]} {
            error "$path: $cell has no $type rise and fall tables"
        }
    }
    return $result
}
