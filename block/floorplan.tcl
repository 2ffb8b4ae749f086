# crossing16 floorplan step (FOOTPRINT_TCL, sourced by the flow's
# floorplan.tcl after the rows are made and before the first resizing).
#
# The level shifters stand in one column at fixed places in unflipped (R0)
# rows, every second row (architecture section 2, LOWVDD island: a shifter
# flipped into the row below would break nwell.2a against its island), so a
# single met2 strap over their LOWVDD pins feeds them all (block/pdn.tcl).
# Every instance of the library is dont_touch (design review R16), and so is
# every net from a data input port: the switchable domain reaches the clamps
# and shifters with no always-on buffer in between.

# column origin: 40 sites into the core; the LOWVDD strap (pin x 1.91..2.23
# in the cell) then lies 5 um and more from the nearest met4 stripes of
# block/pdn.tcl (design review R15)
set ndl_column_site 40
# the library's cells (block/config.mk); a shifter is one with a LOWVDD pin
set ndl_masters $::env(NDL_CELLS)

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# unflipped rows from the bottom up
set r0_rows {}
foreach row [$block getRows] {
  if { [$row getOrient] == "R0" } {
    lappend r0_rows [list [lindex [$row getOrigin] 1] $row]
  }
}
set r0_rows [lsort -integer -index 0 $r0_rows]

set shifters {}
set ours {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [lsearch -exact $ndl_masters $master] < 0 } {
    continue
  }
  lappend ours $inst
  if { [[$inst getMaster] findMTerm LOWVDD] != "NULL" } {
    lappend shifters [list "$master [$inst getName]" $inst]
  }
}
set shifters [lsort -index 0 $shifters]
if { [llength $shifters] > [llength $r0_rows] } {
  error "crossing16: [llength $shifters] shifters, only [llength $r0_rows] unflipped rows"
}

set i 0
foreach entry $shifters {
  set inst [lindex $entry 1]
  set row [lindex [lindex $r0_rows $i] 1]
  set site_w [[$row getSite] getWidth]
  set x [expr { [lindex [$row getOrigin] 0] + $ndl_column_site * $site_w }]
  set y [lindex [$row getOrigin] 1]
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "crossing16: [$inst getName] ([[$inst getMaster] getName]) fixed at\
    ([expr { double($x) / $dbu }], [expr { double($y) / $dbu }]) R0"
  incr i
}

foreach inst $ours {
  set_dont_touch [get_cells [$inst getName]]
}
set_dont_touch [get_nets {din[*]}]
puts "crossing16: [llength $ours] library instances and the din nets are dont_touch"
