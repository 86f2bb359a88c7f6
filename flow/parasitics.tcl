# Extract the routed wires of a block into SPEF with OpenRCX
#
# Reads BLOCK_OUT/BLOCK_DESIGN.odb and writes BLOCK_OUT/BLOCK_DESIGN_RULES.spef for RCX_RULES
# (min, nom or max), from the kit's OpenRCX rules; the Makefile sets the variables.

foreach name {BLOCK_DESIGN BLOCK_OUT RCX_RULES PDK_ROOT} {
  if {![info exists ::env($name)]} {
    puts stderr "parasitics.tcl: $name is not set"
    exit 1
  }
}
set design $::env(BLOCK_DESIGN)
set out $::env(BLOCK_OUT)
set rules $::env(RCX_RULES)
set model $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre
foreach path [list $out/$design.odb $model] {
  if {![file isfile $path]} {
    puts stderr "parasitics.tcl: $path is missing"
    exit 1
  }
}

read_db $out/$design.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $model
set partial $out/.${design}_$rules.spef.partial
write_spef $partial
file rename -force $partial $out/${design}_$rules.spef
puts "wrote $out/${design}_$rules.spef"
exit 0
