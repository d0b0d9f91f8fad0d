# Release-1 block place and route

foreach name {BLOCK_DIR BLOCK_VERILOG BLOCK_SDC TECH_LEF SITE_LEF CELL_LEFS LIBERTY TEMPLATE THREADS SEED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set out $::env(BLOCK_DIR)
set utilisation 0.55

# Read the template for the site and the tap pitch
source [file join [file dirname $::env(TEMPLATE)] techdata.tcl]
source $::env(TEMPLATE)
template::load
set site [template::get site.name]
set siteWidth [template::get site.width]
set rowHeight [template::get site.height]
set tapPitch [expr {[template::get tap.pitch_sites] * $siteWidth}]
source [file join [file dirname [info script]] taps.tcl]

set_thread_count $::env(THREADS)

# Read the kit's technology, the site, the cells and the block
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(BLOCK_VERILOG)
link_design tilqa_block
read_sdc $::env(BLOCK_SDC)

# Size a square core from the cells' area, in whole sites and rows
set cellArea 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cellArea [expr {$cellArea + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set side [expr {sqrt($cellArea / $utilisation)}]
set coreWidth [expr {ceil($side / $siteWidth) * $siteWidth}]
set coreHeight [expr {ceil($side / $rowHeight) * $rowHeight}]
set marginX [expr {22 * $siteWidth}]
set marginY [expr {3 * $rowHeight}]
set dieWidth [expr {$coreWidth + 2 * $marginX}]
set dieHeight [expr {$coreHeight + 2 * $marginY}]
puts [format "flow: %.1f um2 of cells in a core of %.2f by %.2f um" $cellArea $coreWidth $coreHeight]

# Place the core on whole sites and rows, so that the tech LEF's tracks cross the cells' pins as in the template
initialize_floorplan -site $site -die_area [list 0 0 $dieWidth $dieHeight] \
    -core_area [list $marginX $marginY [expr {$marginX + $coreWidth}] [expr {$marginY + $coreHeight}]]
make_tracks

# Insert taps and end caps; tapcell staggers taps between rows, so its distance is half the in-row pitch
tapcell -distance [expr {$tapPitch / 2.0}] -tapcell_master tap_1 -endcap_master tap_1

# Build the power grid on the met1 rails with met4 and met5 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# Place the cells, then the pins beside them, then the cells again
set_routing_layers -signal met1-met5
global_placement -skip_io -density [expr {$utilisation + 0.1}]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [expr {$utilisation + 0.1}]
detailed_placement
filler_placement {fill_2 fill_1}
check_placement -verbose

# Measure the tap spacing in each row against the template's pitch
set rows [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "tap_1"} {
        continue
    }
    lassign [$inst getLocation] x y
    set width [[$inst getMaster] getWidth]
    dict lappend rows [ord::dbu_to_microns $y] [ord::dbu_to_microns [expr {$x + $width / 2}]]
}
if {[catch {taps::judge $rows $tapPitch} widest]} {
    puts stderr "flow: $widest"
    exit 1
}
puts [format "flow: taps in %d rows, widest in-row spacing %.2f um against the template's %.2f um" \
    [dict size $rows] $widest $tapPitch]

# Route with a fixed seed
global_route -congestion_iterations 50
detailed_route -output_drc $out/route_drc.rpt -or_seed $::env(SEED) -verbose 0
set violations [detailed_route_num_drvs]
puts "flow: detailed route left $violations violations"
if {$violations != 0} {
    puts stderr "flow: the route is not clean, see $out/route_drc.rpt"
    exit 1
}

# Report the timing of the clk paths
report_checks -path_delay max -format end -group_path_count 5
report_design_area

# Write the block
write_db $out/block.odb
write_def $out/block.def
write_verilog $out/block_routed.v
puts "flow: wrote $out/block.odb and $out/block.def"
