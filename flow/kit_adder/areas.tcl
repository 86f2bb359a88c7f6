# Print the placed cells and the core box of a routed block
#
# Reads AREA_ODB and prints one INST line for each instance (name, master, width and height in um,
# signal pins) and one CORE and one DIE line (x0 y0 x1 y1 in um), then END.

if {![info exists ::env(AREA_ODB)]} {
  puts stderr "areas.tcl: AREA_ODB is not set"
  exit 1
}
if {![file isfile $::env(AREA_ODB)]} {
  puts stderr "areas.tcl: $::env(AREA_ODB) is missing"
  exit 1
}
read_db $::env(AREA_ODB)
set block [ord::get_db_block]
set unit [expr {double([$block getDefUnits])}]

# every instance with its master's size
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signals 0
  foreach term [$master getMTerms] {
    if {[lsearch -exact {POWER GROUND} [$term getSigType]] < 0} {
      incr signals
    }
  }
  puts [format "INST %s %s %.4f %.4f %d" [$inst getName] [$master getName] \
    [expr {[$master getWidth] / $unit}] [expr {[$master getHeight] / $unit}] $signals]
}

# the core and die boxes
foreach {label box} [list CORE [$block getCoreArea] DIE [$block getDieArea]] {
  puts [format "%s %.4f %.4f %.4f %.4f" $label [expr {[$box xMin] / $unit}] [expr {[$box yMin] / $unit}] \
    [expr {[$box xMax] / $unit}] [expr {[$box yMax] / $unit}]]
}
puts "END"
exit 0
