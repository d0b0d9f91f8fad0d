# Schematic netlister tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Netlist cells from a folder, returning the exit code and the FAIL lines
proc netlist {folder args} {
    global env scratch
    set env(TILQA_CELLS) $folder
    set env(TILQA_BUILD) $scratch
    set code [catch {exec bash cells/netlist.sh {*}$args 2>@1} output]
    unset env(TILQA_CELLS) env(TILQA_BUILD)
    return [list $code [lsearch -all -inline [split $output \n] FAIL*]]
}

test netlist-good {the library's inverter netlists with its ports in order} -body {
    set result [netlist cells inv_1]
    set channel [open [file join $scratch schem inv_1.spice]]
    set text [read $channel]
    close $channel
    list {*}$result [regexp -line {^\.subckt inv_1 A Y VPWR VGND VPB VNB$} $text]
} -result {0 {} 1}

test netlist-buffer-tie {the buffer and the tie cell netlist with their ports in order} -body {
    set result [netlist cells buf_2 conb_1]
    set found {}
    foreach cell {buf_2 conb_1} {
        set channel [open [file join $scratch schem $cell.spice]]
        lappend found {*}[regexp -line -inline "^\\.subckt $cell .*$" [read $channel]]
        close $channel
    }
    list {*}$result $found
} -result {0 {} {{.subckt buf_2 A X VPWR VGND VPB VNB} {.subckt conb_1 HI LO VPWR VGND VPB VNB}}}

test netlist-swapped {supply ports swapped in the symbol fail} -body {
    netlist tests/cases/netlist inv_1
} -result {1 {{FAIL inv_1: port order differs} {FAILED: inv_1}}}

test netlist-missing {a cell with no schematic fails} -body {
    netlist tests/cases/netlist maj3_1
} -result {1 {{FAIL maj3_1: tests/cases/netlist/maj3_1/maj3_1.sch not found} {FAILED: maj3_1}}}

test netlist-garbled {a schematic cut short fails} -body {
    lindex [netlist tests/cases/netlist fill_1] 0
} -result 1

test netlist-unknown {a cell with no expected ports fails} -body {
    netlist cells no_such_cell
} -result {1 {{FAIL no_such_cell: no expected port list} {FAILED: no_such_cell}}}

file delete -force [file join $scratch schem]
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
