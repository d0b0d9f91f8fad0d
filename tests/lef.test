# LEF reader tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tilqa/lef.tcl
set cases tests/cases/lef

# Compare nested lists, numbers to 1e-9
proc same_numbers {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) < 1e-9}]
    }
    if {[catch {llength $expected}] || [catch {llength $actual}]} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] <= 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach want $expected got $actual {
        if {![same_numbers $want $got]} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch numbers same_numbers

# Summarise one pin as name, direction, use and ports
proc pin_rows {macro} {
    set rows {}
    dict for {name pin} [dict get $macro pins] {
        lappend rows [list $name [dict get $pin direction] [dict get $pin use] [dict get $pin ports]]
    }
    return $rows
}

# Committed views
puts "lef: reading the committed views"
set inv {}
set tap {}
catch {
    set inv [dict get [lef::read lef/inv_1.lef] inv_1]
    set tap [dict get [lef::read lef/tap_1.lef] tap_1]
}

test lef-inv-macro {inv_1 is a core cell of 1.38 by 4.08 on tilqa12t} -body {
    list [dict keys [lef::read lef/inv_1.lef]] [dict get $inv class] [dict get $inv size] [dict get $inv site] [dict get $inv obs]
} -match numbers -result {inv_1 CORE {1.38 4.08} tilqa12t {}}

test lef-inv-pins {inv_1 pins, directions, uses and port rects} -body {
    pin_rows $inv
} -match numbers -result {
    {A INPUT SIGNAL {{li1 0.145 0.34 0.405 3.74}}}
    {Y OUTPUT SIGNAL {{li1 1.005 0.32 1.24 3.43}}}
    {VPWR INOUT POWER {{li1 0 3.995 1.38 4.165} {li1 0.575 2.345 0.745 3.995} {met1 0 3.84 1.38 4.32}}}
    {VGND INOUT GROUND {{li1 0.575 0.085 0.745 1.06} {li1 0 -0.085 1.38 0.085} {met1 0 -0.24 1.38 0.24}}}
    {VPB INOUT POWER {{nwell -0.19 1.91 1.57 4.27}}}
    {VNB INOUT GROUND {{pwell 0 0 1.38 1.91}}}
}

test lef-tap-macro {tap_1 is a well tap of one site} -body {
    list [dict get $tap class] [dict get $tap size] [dict get $tap site] [dict get $tap obs]
} -match numbers -result {{CORE WELLTAP} {0.46 4.08} tilqa12t {}}

test lef-tap-pins {tap_1 pins, directions, uses and port rects} -body {
    pin_rows $tap
} -match numbers -result {
    {VPWR INOUT POWER {{nwell -0.19 1.91 0.65 4.27} {li1 0 3.995 0.46 4.165} {li1 0.145 3.14 0.315 3.995} {met1 0 3.84 0.46 4.32}}}
    {VGND INOUT GROUND {{pwell 0 0 0.46 1.91} {li1 0.145 0.085 0.315 0.92} {li1 0 -0.085 0.46 0.085} {met1 0 -0.24 0.46 0.24}}}
}

test lef-site-file {the site LEF holds no macro} -body {
    dict size [lef::read lef/tilqa12t.lef]
} -result 0

# Statements the reader passes over
set good {}
catch {set good [lef::read $cases/good.lef]}

test lef-good-macros {both macros of good.lef are read} -body {
    dict keys [lef::read $cases/good.lef]
} -result {inv_1 tie_1}

test lef-good-quoted-hash {a '#' inside a quoted string starts no comment} -body {
    set macro [dict get [lef::read $cases/quoted_hash.lef] inv_1]
    list [dict get $macro site] [dict keys [dict get $macro pins]]
} -result {tilqa12t {A Y}}

test lef-good-continued {a statement carried over two lines reads whole} -body {
    list [dict get $good inv_1 size] [dict get $good inv_1 pins Y ports]
} -match numbers -result {{1.38 4.08} {{li1 1.005 0.32 1.24 3.43} {met1 1 1 1.3 1.3}}}

test lef-good-obs {obstructions are kept apart from the pins} -body {
    dict get $good inv_1 obs
} -match numbers -result {{li1 0.5 0.5 0.8 0.8}}

test lef-good-defaults {a pin without USE is a signal and a macro without SITE has none} -body {
    list [dict get $good tie_1 class] [dict get $good tie_1 site] [dict get $good tie_1 pins HI use]
} -result {{CORE TIEHIGH} {} SIGNAL}

# Files the reader must refuse
set failures {
    no_semicolon 5 "statement 'CLASS CORE' has no ending ';'"
    no_semicolon_end 2 "statement 'BUSBITCHARS \"\[\]\"' has no ending ';'"
    unknown_in_macro 10 "'DENSITY' is not read inside macro inv_1"
    unknown_in_pin 14 "'TAPERRULE' is not read inside pin A"
    unknown_in_port 17 "'VIA' is not read inside PORT"
    rect_three 24 "RECT needs a LAYER and four numbers"
    size_word 8 "'four' is not a number"
    size_inf 8 "'inf' is not a number"
    end_other_name 27 "macro inv_1 ends as 'inv_2'"
    no_end_library end "no END LIBRARY"
    ends_in_macro end "file ends inside a block"
    no_size 26 "macro inv_1 has no SIZE"
    pin_twice 19 "pin A defined twice in macro inv_1"
    polygon 24 "'POLYGON' is not read inside PORT"
    origin 7 "only ORIGIN 0 0 is read"
    after_end_library 29 "'MACRO' after END LIBRARY"
    macro_twice 52 "macro inv_1 defined twice"
}
foreach {name line message} $failures {
    test lef-fail-$name "$name.lef is refused at line $line" -body {
        lef::read $cases/$name.lef
    } -returnCodes error -result "lef: $cases/$name.lef:$line: $message"
}

test lef-fail-missing {a missing file is refused} -body {
    lef::read $cases/nothing.lef
} -returnCodes error -result "lef: missing file $cases/nothing.lef"

cd $root
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
