# Well ports in Magic's own extraction

namespace eval wellports {
    variable script [file join [file dirname [file normalize [info script]]] wellports_magic.tcl]
}

# Read the port, node and substrate lines of a Magic .ext file
proc wellports::read_ext {path} {
    if {![file isfile $path]} {
        error "missing extraction file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports [dict create]
    set nodes [dict create]
    set substrate ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            port {
                if {[llength $words] != 8} {
                    error "$path:$number: cannot read port line \"$line\""
                }
                dict set ports [string trim [lindex $words 1] \"] [lindex $words 7]
            }
            node {
                if {[llength $words] < 7} {
                    error "$path:$number: cannot read node line \"$line\""
                }
                dict set nodes [string trim [lindex $words 1] \"] [lindex $words 6]
            }
            substrate {
                if {[llength $words] < 7} {
                    error "$path:$number: cannot read substrate line \"$line\""
                }
                set substrate [list [string trim [lindex $words 1] \"] [lindex $words 6]]
            }
        }
    }
    if {![string match "timestamp *" $text]} {
        error "$path is not a Magic extraction file"
    }
    return [dict create ports $ports nodes $nodes substrate $substrate]
}

# Judge one cell: VPB must be the n-well node and VNB the substrate node
proc wellports::judge {ext} {
    set problems {}
    set ports [dict get $ext ports]
    foreach {port layer} {VPB nw VNB pw} {
        if {![dict exists $ports $port]} {
            lappend problems "no port $port"
        } elseif {[dict get $ports $port] ne $layer} {
            lappend problems "port $port lies on [dict get $ports $port], not $layer"
        }
    }
    set nodes [dict get $ext nodes]
    if {![dict exists $nodes VPB] || [dict get $nodes VPB] ne "nw"} {
        lappend problems "no n-well node named VPB"
    }
    if {[dict get $ext substrate] ne {VNB pw}} {
        lappend problems "the substrate node is not VNB on pw"
    }
    return $problems
}

# Extract a cell's GDS with Magic in a scratch folder and judge it
proc wellports::check {gds cell folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic's tech file cannot be found"
    }
    if {![file isfile $gds]} {
        error "missing GDS $gds"
    }
    variable script
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(WELLPORTS_GDS) [file normalize $gds]
    set env(WELLPORTS_CELL) $cell
    set env(WELLPORTS_FOLDER) [file normalize $folder]
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output]
    unset env(WELLPORTS_GDS) env(WELLPORTS_CELL) env(WELLPORTS_FOLDER)
    if {$code || [lsearch -exact [split $output \n] DONE] < 0} {
        error "Magic did not extract $cell: [lrange [split $output \n] end-3 end]"
    }
    return [judge [read_ext [file join $folder $cell.ext]]]
}
