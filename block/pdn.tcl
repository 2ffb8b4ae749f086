# crossing16 power grid: a copy of the sky130hd platform's pdn.tcl
# ($FLOW_HOME/platforms/sky130hd/pdn.tcl), extended for LOWVDD below the
# copied part.  The platform itself is not edited.
# The library's instances are dont_touch (block/floorplan.tcl), and
# global_connect skips such instances (ODB-0383): their supply pins are
# joined with the flag lifted, and it is set again at the end.
proc ndl_dont_touch { flag } {
  foreach inst [[ord::get_db_block] getInsts] {
    if { [lsearch -exact $::env(NDL_CELLS) [[$inst getMaster] getName]] >= 0 } {
      $inst setDoNotTouch $flag
    }
  }
}
ndl_dont_touch 0

####################################
# global connections
####################################
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
####################################
# macro grids
####################################
####################################
# grid for: CORE_macro_grid_1
####################################
define_pdn_grid -name {CORE_macro_grid_1} -voltage_domains {CORE} -macro \
  -orient {R0 R180 MX MY} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_1} -layers {met4 met5}
####################################
# grid for: CORE_macro_grid_2
####################################
define_pdn_grid -name {CORE_macro_grid_2} -voltage_domains {CORE} -macro \
  -orient {R90 R270 MXR90 MYR90} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_2} -layers {met4 met5}
####################################
# LOWVDD (nodomainleak level shifters; architecture section 10)
####################################
# The shifters' second supply joins no voltage domain of the grid above: it
# is one vertical met2 line over the column of LOWVDD pins that
# block/floorplan.tcl lined up, from a block pin on the die's bottom edge to
# the top of the highest shifter.  The line is the shifters' own met2 pins
# (full cell height) joined by strap pieces in the rows between them, each
# piece ending on a shifter's edge: the detailed placer's blocked-layers
# check (DPL-0010) refuses a vertical met2 special wire over a cell with a
# met1 signal pin, as ndl__lsbuflhen_1's EN is, whatever the wire's net.  The strap touches no met1 rail (met2
# only, and the grid's met1-met4 via stacks stand on the met4 stripes, 5 um
# and more away: design review R15).
add_global_connection -net {LOWVDD} -inst_pattern {.*} -pin_pattern {^LOWVDD$} -power
global_connect

proc ndl_lowvdd_strap {} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set met2 [$tech findLayer met2]
  set net [$block findNet LOWVDD]
  if { $net == "NULL" } {
    error "crossing16: no LOWVDD net after global_connect"
  }
  $net setSpecial
  $net setSigType POWER

  # the pin rectangle of every shifter's LOWVDD, in block coordinates
  set xs {}
  set spans {}
  foreach iterm [$net getITerms] {
    $iterm setSpecial
    set inst [$iterm getInst]
    if { [$inst getOrient] != "R0" } {
      error "crossing16: [$inst getName] is [$inst getOrient], shifters stand in R0 rows only"
    }
    set box [$iterm getBBox]
    lappend xs [list [$box xMin] [$box xMax]]
    lappend spans [list [$box yMin] [$box yMax]]
  }
  if { [llength $xs] == 0 } {
    error "crossing16: LOWVDD reaches no shifter"
  }
  set xs [lsort -unique $xs]
  if { [llength $xs] != 1 } {
    error "crossing16: the shifters' LOWVDD pins are not in one column: $xs"
  }
  lassign [lindex $xs 0] x1 x2

  # a piece from the die edge, or from the shifter below, to each shifter
  set swire [odb::dbSWire_create $net ROUTED]
  set y 0
  foreach span [lsort -integer -index 0 $spans] {
    lassign $span bottom top
    if { $bottom < $y } {
      error "crossing16: shifters overlap in the LOWVDD column at y $bottom"
    }
    if { $bottom > $y } {
      odb::dbSBox_create $swire $met2 $x1 $y $x2 $bottom STRIPE
    }
    set y $top
  }

  set bterm [odb::dbBTerm_create $net LOWVDD]
  $bterm setIoType INOUT
  $bterm setSigType POWER
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $met2 $x1 0 $x2 [expr { $x2 - $x1 }]
  $bpin setPlacementStatus FIRM
  set dbu [$block getDbUnitsPerMicron]
  puts "crossing16: LOWVDD strap met2 x [expr { double($x1) / $dbu }]..[expr { double($x2) / $dbu }],\
    y 0..[expr { double($y) / $dbu }], [llength [$net getITerms]] shifters"
}
ndl_lowvdd_strap

ndl_dont_touch 1
