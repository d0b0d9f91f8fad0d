# Flop bench tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/tgff_corners.tcl
set cases tests/cases/flop

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's models cannot be read"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Turn a first level and edges in ns into points {seconds volts}
proc edge_points {first edges vdd} {
    set ramp [expr {$flop::ramp_ns * 1e-9}]
    set level $first
    set points [list [list 0.0 [expr {$level * $vdd}]]]
    foreach edge $edges {
        lassign $edge start next
        if {$next == $level} {
            continue
        }
        set start [expr {$start * 1e-9}]
        lappend points [list $start [expr {$level * $vdd}]] [list [expr {$start + $ramp}] [expr {$next * $vdd}]]
        set level $next
    }
    return $points
}

# Interpolate points at a time, holding the last level
proc level_at {points time} {
    set previous [lindex $points 0]
    foreach point $points {
        lassign $point t v
        if {$t >= $time} {
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# Build an ideal flop waveform: Q follows each bit after its delay in ns, with optional spikes
# given as {edge offset_ns volts}, each 20 ps wide at its foot
proc ideal_flop {vdd {delays {}} {spikes {}}} {
    set rises [flop::rises]
    set q [list [list 0.0 0.0]]
    set level 0
    set k 0
    foreach bit $flop::bits {
        if {$bit != $level} {
            set delay [expr {[dict exists $delays $k] ? [dict get $delays $k] : 0.3}]
            set start [expr {([lindex $rises $k] + $flop::ramp_ns / 2 + $delay) * 1e-9 - 10e-12}]
            lappend q [list $start [expr {$level * $vdd}]] [list [expr {$start + 20e-12}] [expr {$bit * $vdd}]]
            set level $bit
        }
        incr k
    }
    foreach spike $spikes {
        lassign $spike edge offset value
        set time [expr {([lindex $rises $edge] + $offset) * 1e-9}]
        set rail [expr {[lindex $flop::bits $edge] * $vdd}]
        lappend q [list [expr {$time - 10e-12}] $rail] [list $time $value] [list [expr {$time + 10e-12}] $rail]
    }
    set q [lsort -real -index 0 $q]

    set d [edge_points [lindex $flop::bits 0] [flop::data_edges] $vdd]
    set clk [edge_points 0 [flop::clock_edges] $vdd]
    set times [lsort -real -unique [lmap point [concat $d $clk $q] {lindex $point 0}]]
    set stop [expr {[lindex $rises end] * 1e-9}]
    if {[lindex $times end] < $stop} {
        lappend times $stop
    }
    lmap time $times {list $time [level_at $d $time] [level_at $clk $time] [level_at $q $time]}
}

# Keep the two figures of a judgement
proc figures {result} {
    list [dict get $result wrong_samples] [format %.4f [dict get $result q_excursion_ratio]]
}

# Stimulus
test flop-pattern {the pattern has 20 edges, both Q edges several times, and runs of five before each edge} -body {
    set bits $flop::bits
    set rises 0
    set falls 0
    set longest_zero_then_one 0
    set longest_one_then_zero 0
    set run 1
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set bit [lindex $bits $k]
        set previous [lindex $bits [expr {$k - 1}]]
        if {$bit == $previous} {
            incr run
            continue
        }
        if {$bit} {
            incr rises
            set longest_zero_then_one [expr {max($longest_zero_then_one, $run)}]
        } else {
            incr falls
            set longest_one_then_zero [expr {max($longest_one_then_zero, $run)}]
        }
        set run 1
    }
    list [llength $bits] [expr {$rises >= 3}] [expr {$falls >= 3}] $longest_zero_then_one $longest_one_then_zero
} -result {20 1 1 5 5}

test flop-pulses-away {D pulses in both clock phases and every D edge lies 2 ns or more from a rising clock edge} -body {
    set rises [flop::rises]
    set nearest ""
    set low 0
    set high 0
    foreach edge [flop::data_edges] {
        set time [lindex $edge 0]
        foreach rise $rises {
            set gap [expr {abs($time - $rise)}]
            if {$nearest eq "" || $gap < $nearest} {
                set nearest $gap
            }
        }
        set phase [expr {fmod($time, $flop::period_ns)}]
        if {$phase == [lindex $flop::low_pulse_ns 0]} {
            incr low
        } elseif {$phase == [lindex $flop::high_pulse_ns 0]} {
            incr high
        }
    }
    list $nearest $low $high [expr {[lindex $flop::low_pulse_ns 1] < $flop::rise_ns}] [expr {[lindex $flop::high_pulse_ns 0] >= $flop::rise_ns + $flop::settle_ns}]
} -result {2.0 6 7 1 1}

test flop-deck-current {the committed sign-off deck is the one the script writes} -body {
    set channel [open benches/tgff_flop.sp]
    set committed [read $channel]
    close $channel
    expr {$committed eq [flop::signoff_deck]}
} -result 1

test flop-deck-measures {the sign-off deck samples every edge and ends in the two figures} -body {
    set text [flop::signoff_deck]
    list [regexp -all -line {^\.meas tran s\d+ find v\(q\)} $text] [regexp -all -line {^\.meas tran x\d+ param} $text] \
        [regexp -line {^\.meas tran wrong_samples param='w0\+w1\+.*\+w19'$} $text] \
        [regexp -line {^\.meas tran q_excursion_ratio param='max\(m18, x19\)'$} $text]
} -result {20 20 1 1}

# Judging a waveform
test flop-judge-clean {an ideal flop has no wrong sample and no excursion} -body {
    set result [flop::judge [ideal_flop 1.8] 1.8]
    list {*}[figures $result] [format %.3f [dict get $result clock_to_q_ns]]
} -result {0 0.0000 0.300}

test flop-judge-sample-inside {a stored 1 sampled just inside the 10 % band is no wrong sample} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{1 9.9 1.621}}] 1.8]
} -result {0 0.0994}

test flop-judge-sample-past {a stored 1 sampled just past the 10 % band is one wrong sample} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{1 9.9 1.619}}] 1.8]
} -result {1 0.1006}

test flop-judge-sample-zero {a stored 0 sampled just past the band is one wrong sample, just inside none} -body {
    list [figures [flop::judge [ideal_flop 1.8 {} {{6 9.9 0.179}}] 1.8]] [figures [flop::judge [ideal_flop 1.8 {} {{6 9.9 0.181}}] 1.8]]
} -result {{0 0.0994} {1 0.1006}}

test flop-judge-excursion-at {a Q spike of 0.05 of the supply between edges reads 0.0500} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{11 3.0 1.71}}] 1.8]
} -result {0 0.0500}

test flop-judge-excursion-past {a Q spike just past 0.05 of the supply between edges reads past the bound} -body {
    set result [flop::judge [ideal_flop 1.8 {} {{11 3.0 1.7091}}] 1.8]
    list [dict get $result wrong_samples] [expr {[dict get $result q_excursion_ratio] > 0.05}]
} -result {0 1}

test flop-judge-overshoot {a Q overshoot past its rail counts as an excursion} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{3 4.0 1.89} {7 4.0 -0.072}}] 1.8]
} -result {0 0.0500}

test flop-judge-excursion-first {the larger excursion is kept when it comes first} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{0 2.5 0.108} {19 2.5 0.054}}] 1.8]
} -result {0 0.0600}

test flop-judge-excursion-last {the larger excursion is kept when it comes last} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{0 2.5 0.054} {19 2.5 0.108}}] 1.8]
} -result {0 0.0600}

test flop-judge-excursion-high-low {a dip from 1 and a rise from 0 are kept in both orders} -body {
    list [figures [flop::judge [ideal_flop 1.8 {} {{3 2.5 1.692} {7 2.5 0.054}}] 1.8]] \
        [figures [flop::judge [ideal_flop 1.8 {} {{3 2.5 1.746} {7 2.5 0.108}}] 1.8]]
} -result {{0 0.0600} {0 0.0600}}

test flop-judge-spike-before-window {a Q spike less than 2 ns after the edge is left to the clock-to-Q} -body {
    figures [flop::judge [ideal_flop 1.8 {} {{11 1.5 0.9}}] 1.8]
} -result {0 0.0000}

test flop-judge-slowest-both {the slowest clock-to-Q is kept in both orders} -body {
    list [format %.3f [dict get [flop::judge [ideal_flop 1.8 {1 0.8 16 0.4}] 1.8] clock_to_q_ns]] \
        [format %.3f [dict get [flop::judge [ideal_flop 1.8 {1 0.4 16 0.8}] 1.8] clock_to_q_ns]]
} -result {0.800 0.800}

test flop-judge-stuck {a Q that never moves gives a wrong sample for every 1} -body {
    set rows [lmap row [ideal_flop 1.8] {lreplace $row 3 3 0.0}]
    set result [flop::judge $rows 1.8]
    list [dict get $result wrong_samples] [format %.4f [dict get $result q_excursion_ratio]] [dict get $result clock_to_q_ns]
} -result {10 1.0000 {}}

test flop-judge-short {a waveform that ends before the last sample is an error} -body {
    set rows [lrange [ideal_flop 1.8] 0 end-40]
    flop::judge $rows 1.8
} -returnCodes error -match glob -result {time * is after the waveform ends}

# Waveform files
test flop-wave-good {a wrdata file with D, CLK and Q reads as rows of four numbers} -body {
    llength [bench::read_wave $cases/good.txt $flop::columns]
} -result 3

test flop-wave-missing {a missing waveform is an error} -body {
    bench::read_wave $cases/none.txt $flop::columns
} -returnCodes error -match glob -result {no waveform*}

test flop-wave-nan {a nan from ngspice is an error} -body {
    bench::read_wave $cases/nan.txt $flop::columns
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test flop-wave-garbled {a garbled number is an error} -body {
    bench::read_wave $cases/garbled.txt $flop::columns
} -returnCodes error -match glob -result {*line 4: '1.8e-0q' is not a number}

test flop-wave-columns {a waveform of the C-element bench is refused} -body {
    bench::read_wave tests/cases/corners/good.txt $flop::columns
} -returnCodes error -match glob -result {*unexpected columns 'time v(a) v(b) v(y)'}

# The command as signoff runs it
proc run_command {netlist} {
    global env scratch
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) [file join $scratch command]
    set code [catch {exec tclsh benches/tgff_corners.tcl 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    file delete -force [file join $scratch command]
    return [list $code [lindex [lsearch -all -inline [split $output \n] corners:*] end]]
}

# Write a netlist file in the scratch folder
proc netlist {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test flop-command-no-netlist {the command fails without a netlist} -body {
    run_command [file join $scratch none.spice]
} -match glob -result {1 {corners: tgff_1: cannot read the netlist*}}

test flop-command-ports {the command fails on a cell whose ports are out of order} -body {
    run_command [netlist ports.spice ".subckt tgff_1 CLK D Q VPWR VGND VPB VNB\n.ends"]
} -cleanup {
    file delete [file join $scratch ports.spice]
} -match glob -result {1 {corners: tgff_1 in * has ports 'CLK D Q VPWR VGND VPB VNB', expected D CLK Q VPWR VGND VPB VNB}}

test flop-command-bad-model {the command fails on a model the kit lacks} -body {
    run_command [netlist broken.spice ".subckt tgff_1 D CLK Q VPWR VGND VPB VNB\nxm1 Q D VGND VNB sky130_fd_pr__nfet_nokit L=0.15 W=0.42\n.ends"]
} -cleanup {
    file delete [file join $scratch broken.spice]
} -match glob -result {1 {corners: ngspice failed on *}}

test flop-command-arguments {the command refuses an unknown argument} -body {
    list [catch {exec tclsh benches/tgff_corners.tcl --nokit 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {corners: usage: tclsh benches/tgff_corners.tcl [--deck FILE]}}

# Run the schematic, and a copy with D and CLK swapped inside the cell, at tt, 25 C, 1.8 V
proc corner_run {netlist name} {
    global library scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set bench::temps {25}
    set bench::supplies {1.8}
    bench::run_process tt [flop::corner_deck tt [kit::model_lines $library tt] $netlist $folder] $folder tgff
    set result [flop::judge [bench::read_wave [file join $folder [bench::wave_name tt 25 1.8]] $flop::columns] 1.8]
    set bench::temps {-40 25 100}
    set bench::supplies {1.6 1.95}
    return $result
}

# Write the schematic netlist with D and CLK swapped on every device, as the planted fault does
proc swapped {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    foreach line $lines {
        if {[string match -nocase x* $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set line [join [lmap field $fields {expr {$field eq "D" ? "CLK" : ($field eq "CLK" ? "D" : $field)}}]]
        }
        lappend out $line
    }
    return [netlist swapped.spice [join $out \n]]
}

# Netlist tgff_1's schematic into the scratch folder, so that the test needs no build
set saved_build [expr {[info exists env(TILQA_BUILD)] ? $env(TILQA_BUILD) : ""}]
set env(TILQA_BUILD) [file join $scratch build]
exec bash cells/netlist.sh tgff_1 >@stdout 2>@1
if {$saved_build eq ""} {
    unset env(TILQA_BUILD)
} else {
    set env(TILQA_BUILD) $saved_build
}
set schematic [file normalize [file join $scratch build schem tgff_1.spice]]

test flop-swapped {a flop whose D and CLK are swapped gives wrong samples and a full Q excursion} -body {
    bench::check_ports $schematic tgff_1 $flop::ports
    set clean [corner_run $schematic clean]
    set fault [corner_run [swapped $schematic] fault]
    puts "flop: schematic [figures $clean], D and CLK swapped [figures $fault]"
    list [dict get $clean wrong_samples] [expr {[dict get $clean q_excursion_ratio] < 0.05}] \
        [expr {[dict get $fault wrong_samples] > 0}] [expr {[dict get $fault q_excursion_ratio] > 0.5}]
} -cleanup {
    file delete -force [file join $scratch clean] [file join $scratch fault] [file join $scratch swapped.spice]
} -result {0 1 1 1}

# Second simulation: the sign-off deck's own measures on the same netlist
test flop-against-deck {the command's figures match the sign-off deck's measures at tt, 25 C, 1.8 V} -body {
    set walk [corner_run $schematic walk]
    set folder [file join $scratch deck]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    set body [lrange [split [flop::signoff_deck] \n] 1 end]
    puts $channel "* flop deck at tt\n.lib $library tt\n.include $schematic\n.temp 25\n.param vdd=1.8\n[join $body \n]"
    close $channel
    cd $folder
    set output [exec ngspice -b $deck 2>@1]
    cd $root
    regexp -line {^wrong_samples\s*=\s*(\S+)} $output -> wrong
    regexp -line {^q_excursion_ratio\s*=\s*(\S+)} $output -> excursion
    puts "flop: deck [expr {int($wrong)}] wrong, excursion $excursion; command [figures $walk]"

    # Compare within 10 %, because the deck's time steps differ slightly from the command's
    list [expr {int($wrong)}] [dict get $walk wrong_samples] \
        [expr {abs([dict get $walk q_excursion_ratio] - $excursion) / $excursion < 0.1}]
} -cleanup {
    cd $root
    file delete -force [file join $scratch walk] [file join $scratch deck]
} -result {0 0 1}

set failed $tcltest::numTests(Failed)
file delete -force [file join $scratch build]
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
