# Place and route an adder block in OpenROAD
#
# Reads BLOCK_NETLIST and writes BLOCK_OUT/BLOCK_DESIGN.{def,odb,v}; the Makefile sets the variables.

foreach name {BLOCK_DESIGN BLOCK_NETLIST BLOCK_OUT TECH_LEF} {
  if {![info exists ::env($name)]} {
    puts stderr "block.tcl: $name is not set"
    exit 1
  }
}
set design $::env(BLOCK_DESIGN)
set out $::env(BLOCK_OUT)
set utilisation [expr {[info exists ::env(BLOCK_UTILISATION)] ? $::env(BLOCK_UTILISATION) : 40}]
set lefs [lsort [glob -nocomplain lef/unripple_*.lef]]

# check every input before the first step
foreach path [list $::env(TECH_LEF) $::env(BLOCK_NETLIST) lef/unripple12t.lef] {
  if {![file isfile $path]} {
    puts stderr "block.tcl: $path is missing"
    exit 1
  }
}
if {[llength $lefs] == 0} {
  puts stderr "block.tcl: no cell LEF in lef/"
  exit 1
}
file mkdir $out

proc step {name} {
  puts "=== block: $name"
}

# read the technology, the site and the cells
step "read"
read_lef $::env(TECH_LEF)
read_lef lef/unripple12t.lef
foreach lef $lefs {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design $design

# floorplan on the library's own site, with the sky130hd routing tracks
step "floorplan"
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space 4.6 -site unripple12t
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2

# place the taps: 28 um apart in a row, staggered by 14 um between rows
step "taps"
tapcell -distance 14 -tapcell_master unripple_tap_1

# build the power grid: met1 rails on the cells' rails, met4 and met5 straps
step "power grid"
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

# place the cells and fill the rows
step "placement"
set_routing_layers -signal met1-met5
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
filler_placement {unripple_fill_8 unripple_fill_4 unripple_fill_2 unripple_fill_1}
check_placement -verbose

# route
step "global route"
global_route -guide_file $out/$design.guide
step "detailed route"
detailed_route -output_drc $out/${design}_route_drc.rpt -verbose 0

set violations [detailed_route_num_drvs]
puts "detailed route: $violations violations"

# write the results, each under a temporary name first so that no half-written file is left
step "write"
proc whole {path command} {
  set partial [file join [file dirname $path] ".[file tail $path].partial"]
  {*}$command $partial
  file rename -force $partial $path
}
whole $out/$design.def write_def
whole $out/$design.odb write_db
whole $out/${design}_final.v write_verilog
tee -quiet -file $out/${design}_area.rpt {report_design_area}
report_wire_length -net * -detailed_route -file $out/${design}_wire.csv
if {$violations != 0} {
  puts stderr "block.tcl: detailed routing left $violations violations, see $out/${design}_route_drc.rpt"
  exit 1
}
exit 0
