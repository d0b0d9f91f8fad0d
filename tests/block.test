# Block generator and tap spacing tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source block/block.tcl
source block/taps.tcl
set cases tests/cases/block
set lefs [glob lef/*.lef]

proc generate {args} {
    global scratch
    block::main [list {*}$args $scratch/block.v $scratch/block.sdc {*}$::lefs]
}

# Read the committed models, and tgff_1's behaviour from its cell folder until it is characterised
proc models {} {
    set models [lmap cell {inv_1 buf_2 maj3_1 celem2k_1 conb_1} {file join verilog $cell.v}]
    lappend models cells/tgff_1/tgff_1.v
    return $models
}

# Count instances by cell with Yosys, which also checks every pin name against the models
proc census {} {
    global scratch
    set models [models]
    set log [exec env TMPDIR=/tmp yosys -p "read_verilog -lib $models; read_verilog $scratch/block.v;\
        hierarchy -top tilqa_block -check; stat" 2>@1]
    set counts [dict create]
    foreach {- count cell} [regexp -all -inline -line {^\s+(\d+)\s+(\w+_\d)$} $log] {
        dict set counts $cell $count
    }
    return $counts
}

test block-default {the default block holds 8 cells a slice and one tie a tied slice} -body {
    puts "block: generating the default block"
    generate
    census
} -result {buf_2 52 celem2k_1 104 conb_1 4 inv_1 156 maj3_1 52 tgff_1 52}

test block-small {a small block follows its options} -body {
    generate --bits 3 --ties 1
    census
} -result {buf_2 4 celem2k_1 8 conb_1 1 inv_1 12 maj3_1 4 tgff_1 4}

test block-no-ties {without ties the block has no tie cell} -body {
    generate --bits 2 --ties 0
    dict exists [census] conb_1
} -result 0

test block-missing-cell {a cell the library lacks stops the generator with its name} -body {
    generate --voter maj5_1
} -returnCodes error -result {block: the library has no cell maj5_1 (asked for as the voter)}

test block-missing-pin {a cell without a pin the block wires stops the generator} -body {
    generate --inverter buf_2
} -returnCodes error -result {block: cell buf_2 has no pin Y, which the inverter needs}

test block-missing-lef {a LEF that cannot be read stops the generator} -body {
    block::main [list $scratch/b.v $scratch/b.sdc $cases/none.lef]
} -returnCodes error -result {block: cannot read LEF tests/cases/block/none.lef}

test block-garbled-lef {a garbled LEF stops the generator} -body {
    block::main [list $scratch/b.v $scratch/b.sdc $cases/garbled.lef]
} -returnCodes error -match glob -result {lef: tests/cases/block/garbled.lef:4: *}

test block-bad-bits {a bit count that is not a whole number stops the generator} -body {
    generate --bits x
} -returnCodes error -result {block: --bits takes a whole number, not 'x'}

test block-unknown-option {an unknown option stops the generator} -body {
    generate --voters maj3_1
} -returnCodes error -match glob -result {block: unknown option --voters*}

test block-sdc {the constraints drive the inputs from the buffer cell} -body {
    generate --bits 2
    set channel [open $scratch/block.sdc]
    set text [read $channel]
    close $channel
    regexp -line {^set_driving_cell -lib_cell buf_2 -pin X \[all_inputs\]$} $text
} -result 1

test block-sdc-clock {the clock is the clk port, and no input delay is set on it} -body {
    generate --bits 2
    set channel [open $scratch/block.sdc]
    set text [read $channel]
    close $channel
    list [regexp -line {^create_clock -name clk -period 5.0 \[get_ports clk\]$} $text] \
        [regexp -line {^set_input_delay 1.0 -clock clk \[all_inputs -no_clocks\]$} $text]
} -result {1 1}

test block-flop-pin {a flop role given a cell without the flop's pins stops the generator} -body {
    generate --flop buf_2
} -returnCodes error -result {block: cell buf_2 has no pin D, which the flop needs}

# Simulate a small block with the cells' models over every input
# Each vector is held for a clock period: before the rising edge y must still show the previous
# vote, after it the new one, while yn follows the inputs at once.
test block-function {y is the vote of each slice one clock later and yn its complement, ties giving OR and AND} -body {
    generate --bits 3 --ties 2
    set bench [open $scratch/bench.v w]
    puts $bench {
`timescale 1ns / 1ps
module bench;
    reg clk;
    reg [2:0] a, b, c;
    wire [4:0] y, yn;
    reg [4:0] expected, previous;
    integer vector, errors;
    tilqa_block dut (.clk(clk), .a(a), .b(b), .c(c), .y(y), .yn(yn));
    initial begin
        clk = 0;
        errors = 0;
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {a, b, c} = vector;
            #5;
            expected[2:0] = (a & b) | (b & c) | (a & c);
            expected[3] = a[0] | b[0];
            expected[4] = a[1] & b[1];
            if (yn !== ~expected) errors = errors + 1;
            if (vector > 0 && y !== previous) errors = errors + 1;
            clk = 1;
            #5;
            if (y !== expected) errors = errors + 1;
            clk = 0;
            previous = expected;
        end
        $display("vectors 512 errors %0d", errors);
        $finish;
    end
endmodule}
    close $bench
    exec iverilog -o $scratch/bench.vvp $scratch/bench.v $scratch/block.v {*}[models]
    lindex [regexp -inline -line {^vectors .*$} [exec vvp -n $scratch/bench.vvp]] 0
} -result {vectors 512 errors 0}

# Merge a placed DEF with the cells' GDS in KLayout
proc merge {cells} {
    global scratch cases
    set lefs [list $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
        {*}[lmap cell {inv_1 maj3_1} {file normalize lef/$cell.lef}]]
    exec klayout -zz -r block/merge.py -rd design=two_cells -rd def_file=$cases/two_cells.def \
        -rd out_file=$scratch/two_cells.gds \
        -rd layer_map=$::env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map -rd lefs=[join $lefs] \
        -rd cell_gds=[join [lmap cell $cells {file normalize build/gds/$cell.gds}]] 2>@1
}

# The drawn maj3_1 spans 4.56 um with its rails, where its LEF abstract spans 4.08, and the
# n-well overhangs each side of the row by 0.19 um
test block-merge {both placed cells come from their own GDS} -body {
    puts "block: merging two placed cells"
    merge {inv_1 maj3_1}
    exec $::env(PYTHON_EXE) -c "import klayout.db as db
layout = db.Layout()
layout.read('$scratch/two_cells.gds')
top = layout.cell('two_cells')
print(sorted(i.cell.name for i in top.each_inst()), top.bbox().width(), layout.cell('maj3_1').bbox().height())"
} -result {['inv_1', 'maj3_1'] 4980 4560}

test block-merge-missing {a placed cell without GDS stops the merge with its name} -body {
    merge {inv_1}
} -returnCodes error -match regexp -result {^merge: no GDS for maj3_1\n}

# Tap spacing: the template's pitch is 65 sites of 0.46 um, 29.9 um
test taps-widest-both-orders {the widest gap is found in either row order} -body {
    list [taps::widest {0 {0.23 20.0 29.9} 4.08 {0.23 30.13 50.0}}] \
        [taps::widest {0 {0.23 30.13 50.0} 4.08 {0.23 20.0 29.9}}]
} -result {29.9 29.9}

test taps-unsorted {tap centres are sorted before the gaps are taken} -body {
    taps::widest {0 {29.9 0.0 10.0}}
} -result 19.9

test taps-at-pitch {taps exactly at the pitch pass} -body {
    taps::judge {0 {0.23 30.13}} 29.9
} -result 29.9

test taps-past-pitch {taps one grid step past the pitch fail} -body {
    taps::judge {0 {0.23 30.135}} 29.9
} -returnCodes error -result {taps: neighbouring taps 29.905 um apart, wider than the pitch of 29.900 um}

test taps-lone {a row with one tap has an end without its end cap} -body {
    taps::widest {0 {0.23 30.13} 4.08 {0.23}}
} -returnCodes error -result {taps: row 4.08 has 1 tap, so one end has no end cap}

test taps-none {no row at all fails} -body {
    taps::widest {}
} -returnCodes error -result {taps: no row holds a tap}

test taps-garbled {a centre that is not a number fails} -body {
    taps::widest {0 {0.23 x}}
} -returnCodes error -result {taps: row 0 has a tap centre 'x' that is not a number}

set failed $tcltest::numTests(Failed)
file delete -force {*}[glob -nocomplain -directory $scratch *]
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
