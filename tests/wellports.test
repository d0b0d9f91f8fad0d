# Well port tests

package require tcltest 2.5
namespace import tcltest::test

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -verbose pe -tmpdir $scratch {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tilqa/wellports.tcl
set cases tests/cases/wellports

# Cases read from extraction files
foreach {name file expected} {
    good good.ext {}
    vpb-on-metal vpb_on_metal.ext {{port VPB lies on m1, not nw}}
    renamed-well renamed_well.ext {{no n-well node named VPB}}
    no-substrate no_substrate.ext {{the substrate node is not VNB on pw}}
} {
    test wellports-$name "$file gives its problems" -body {
        wellports::judge [wellports::read_ext $cases/$file]
    } -result $expected
}

test wellports-garbled {a port line without its layer stops the read} -body {
    wellports::read_ext $cases/garbled_port.ext
} -returnCodes error -match glob -result {*garbled_port.ext:10: cannot read port line*}

test wellports-missing {a missing extraction file stops the read} -body {
    wellports::read_ext $cases/none.ext
} -returnCodes error -result {missing extraction file tests/cases/wellports/none.ext}

test wellports-not-ext {a file that is not an extraction stops the read} -body {
    wellports::read_ext $cases/README.md
} -returnCodes error -result {tests/cases/wellports/README.md is not a Magic extraction file}

# Built cells, which signoff extract leaves with floating wells in the fill cells
foreach cell {fill_1 fill_2 inv_1} {
    test wellports-built-$cell "Magic's own extraction of $cell makes VPB and VNB the wells" -body {
        puts "extracting $cell"
        file mkdir $scratch/$cell
        wellports::check build/gds/$cell.gds $cell $scratch/$cell
    } -result {}
}

test wellports-missing-gds {a missing GDS fails the check} -body {
    wellports::check $scratch/none.gds none $scratch
} -returnCodes error -match glob -result {missing GDS *none.gds}

set failed $tcltest::numTests(Failed)
file delete -force {*}[glob -nocomplain -directory $scratch *]
tcltest::cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
