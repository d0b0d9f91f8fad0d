# LEF macro reader

namespace eval lef {
    # Statements read inside a macro, a pin and a port or obstruction
    variable macroStatements {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE PROPERTY}
    variable pinStatements {DIRECTION USE SHAPE ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA
        ANTENNAPARTIALMETALSIDEAREA ANTENNAPARTIALCUTAREA ANTENNAMODEL ANTENNAMAXAREACAR
        ANTENNAMAXSIDEAREACAR ANTENNAMAXCUTCAR PROPERTY}
    variable libraryStatements {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
    variable blockWords {MACRO PIN SITE PORT OBS END UNITS LAYER RECT POLYGON}
}

proc lef::fail {path line message} {
    error "lef: $path:$line: $message"
}

# Split a file into statements: {line tokens}, each ending at ';' or a block word
proc lef::statements {path} {
    variable macroStatements
    variable pinStatements
    variable libraryStatements
    variable blockWords
    set keywords [concat $macroStatements $pinStatements $libraryStatements $blockWords]
    if {![file isfile $path]} {
        error "lef: missing file $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set result {}
    set tokens {}
    set start 0
    set number 0
    foreach text $lines {
        incr number
        # Cut the comment, which cannot start inside a quoted string
        if {[catch {set found [regexp -all -inline {"[^"]*"|#.*|[^\s;#]+|;} $text]}]} {
            fail $path $number "unreadable line"
        }
        set words {}
        foreach word $found {
            if {[string index $word 0] eq "#"} {
                break
            }
            lappend words $word
        }

        # Refuse a known statement carried onto a line that starts another
        if {[lindex $tokens 0] in $keywords && [lindex $words 0] in $keywords} {
            fail $path $start "statement '[join $tokens]' has no ending ';'"
        }
        foreach word $words {
            if {[llength $tokens] == 0} {
                set start $number
            }
            if {$word eq ";"} {
                lappend result [list $start $tokens]
                set tokens {}
                continue
            }
            lappend tokens $word
        }

        # Block words end without a semicolon
        set first [lindex $tokens 0]
        if {($first in {MACRO PIN SITE} && [llength $tokens] == 2)
                || ($first in {PORT OBS} && [llength $tokens] == 1)
                || ($first eq "END" && [llength $tokens] <= 2)
                || ($first eq "UNITS" && [llength $tokens] == 1)} {
            lappend result [list $start $tokens]
            set tokens {}
        }
    }
    if {[llength $tokens]} {
        fail $path $start "statement '[join $tokens]' has no ending ';'"
    }
    return $result
}

proc lef::number {path line word} {
    # Take plain decimals only, because Tcl alone would also take inf, nan and 0x10
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        fail $path $line "'$word' is not a number"
    }
    return $word
}

# Read every macro of a file
#
# Returns a dictionary from macro name to: class, size {w h}, site, pins
# (name to direction, use and ports {layer x1 y1 x2 y2}) and obs.
proc lef::read {path} {
    variable macroStatements
    variable pinStatements
    variable libraryStatements
    set macros [dict create]
    set macro ""
    set pin ""
    set block ""
    set skip ""
    set layer ""
    set ended 0
    foreach statement [statements $path] {
        lassign $statement line tokens
        set word [lindex $tokens 0]
        if {$ended} {
            fail $path $line "'$word' after END LIBRARY"
        }

        # Skip SITE and UNITS blocks, which hold no macro
        if {$skip ne ""} {
            if {$word eq "END" && [lindex $tokens 1] eq $skip} {
                set skip ""
            }
            continue
        }

        # Ports and obstructions
        if {$block ne ""} {
            switch -- $word {
                LAYER {
                    set layer [lindex $tokens 1]
                }
                RECT {
                    if {[llength $tokens] != 5 || $layer eq ""} {
                        fail $path $line "RECT needs a LAYER and four numbers"
                    }
                    set rect [list $layer]
                    foreach value [lrange $tokens 1 4] {
                        lappend rect [number $path $line $value]
                    }
                    if {$block eq "PORT"} {
                        set ports [dict get $macros $macro pins $pin ports]
                        lappend ports $rect
                        dict set macros $macro pins $pin ports $ports
                    } else {
                        set obs [dict get $macros $macro obs]
                        lappend obs $rect
                        dict set macros $macro obs $obs
                    }
                }
                END {
                    if {[llength $tokens] != 1} {
                        fail $path $line "END [lindex $tokens 1] inside $block"
                    }
                    set block ""
                    set layer ""
                }
                default {
                    fail $path $line "'$word' is not read inside $block"
                }
            }
            continue
        }

        # Pins
        if {$pin ne ""} {
            if {$word eq "PORT"} {
                set block PORT
            } elseif {$word eq "END"} {
                if {[lindex $tokens 1] ne $pin} {
                    fail $path $line "pin $pin ends as '[lindex $tokens 1]'"
                }
                set pin ""
            } elseif {$word in $pinStatements} {
                if {$word in {DIRECTION USE}} {
                    dict set macros $macro pins $pin [string tolower $word] [string toupper [lindex $tokens 1]]
                }
            } else {
                fail $path $line "'$word' is not read inside pin $pin"
            }
            continue
        }

        # Macros
        if {$macro ne ""} {
            switch -- $word {
                PIN {
                    set pin [lindex $tokens 1]
                    if {[dict exists $macros $macro pins $pin]} {
                        fail $path $line "pin $pin defined twice in macro $macro"
                    }
                    dict set macros $macro pins $pin [dict create direction INPUT use SIGNAL ports {}]
                }
                OBS {
                    set block OBS
                }
                CLASS {
                    dict set macros $macro class [join [lrange $tokens 1 end]]
                }
                SIZE {
                    if {[llength $tokens] != 4 || [lindex $tokens 2] ne "BY"} {
                        fail $path $line "SIZE must read 'SIZE w BY h'"
                    }
                    dict set macros $macro size [list [number $path $line [lindex $tokens 1]] \
                        [number $path $line [lindex $tokens 3]]]
                }
                SITE {
                    dict set macros $macro site [lindex $tokens 1]
                }
                ORIGIN {
                    set origin [lrange $tokens 1 end]
                    if {[llength $origin] != 2 || [number $path $line [lindex $origin 0]] != 0
                            || [number $path $line [lindex $origin 1]] != 0} {
                        fail $path $line "only ORIGIN 0 0 is read"
                    }
                }
                END {
                    if {[lindex $tokens 1] ne $macro} {
                        fail $path $line "macro $macro ends as '[lindex $tokens 1]'"
                    }
                    foreach key {class size} {
                        if {[dict get $macros $macro $key] eq ""} {
                            fail $path $line "macro $macro has no [string toupper $key]"
                        }
                    }
                    set macro ""
                }
                default {
                    if {$word ni $macroStatements} {
                        fail $path $line "'$word' is not read inside macro $macro"
                    }
                }
            }
            continue
        }

        # Library level
        switch -- $word {
            MACRO {
                set macro [lindex $tokens 1]
                if {[dict exists $macros $macro]} {
                    fail $path $line "macro $macro defined twice"
                }
                dict set macros $macro [dict create class "" size "" site "" pins {} obs {}]
            }
            SITE - UNITS {
                set skip [expr {$word eq "SITE" ? [lindex $tokens 1] : "UNITS"}]
            }
            END {
                if {[lindex $tokens 1] ne "LIBRARY"} {
                    fail $path $line "END [lindex $tokens 1] outside a macro"
                }
                set ended 1
            }
            default {
                if {$word ni $libraryStatements} {
                    fail $path $line "'$word' is not read outside a macro"
                }
            }
        }
    }
    if {$macro ne "" || $pin ne "" || $block ne "" || $skip ne ""} {
        fail $path end "file ends inside a block"
    }
    if {!$ended} {
        fail $path end "no END LIBRARY"
    }
    return $macros
}
