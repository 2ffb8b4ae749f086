# crossing16 static timing: OpenSTA on ORFS's routed netlist with its
# extracted parasitics at one corner; `make block-timing` runs it once per
# locked corner, from the project's root:
#
#   NDL_CORNER=tt_025C_1v80 sta -no_init -no_splash -exit block/sta.tcl
#
# Environment (defaults in brackets):
#   NDL_CORNER     the corner: our Liberty and the kit's of that name (required)
#   NDL_BLOCK_RUN  ORFS's results folder with 6_final.v and 6_final.spef [build/block]
#   NDL_STA_OUT    where the results go [build/block/sta]
#   NDL_LIB_DIR    our Liberty, nodomainleak__CORNER.lib [build/lib]
#   NDL_SDC        the constraints [block/crossing16.sdc]
#   PDK_ROOT       the kit: sky130A/libs.ref/sky130_fd_sc_hd/lib
#
# Constraints: the block's own SDC with the clock propagated, not ORFS's
# 6_final.sdc.  The committed file is the one the block is held to; the
# flow's copy is the same constraints written back by write_sdc after clock
# tree synthesis, whose only addition is set_propagated_clock, done here.
#
# Writes NDL_STA_OUT/CORNER.txt, sections headed "=== NAME", for
# nodomainleak.report.blocktiming to read: units, parasitic annotation,
# check_setup, worst setup and hold slack, the worst setup and hold paths,
# and for each of the library's cells the worst setup path through the
# output pin of any of its instances (a cell with no instance: its section
# says 0 and holds no path), then "=== end".  Paths are report_checks full
# reports with input pins (wire delays on their own lines), slew and load.

# read_sdc evaluates the SDC at global level, where its own variables
# (crossing16.sdc sets `inputs` and `period`) would overwrite this script's:
# every global here starts with ndl_
proc ndl_env { name default } {
  if { [info exists ::env($name)] && $::env($name) != "" } {
    return $::env($name)
  }
  if { $default == "" } {
    error "block/sta.tcl: $name is not set"
  }
  return $default
}

set ndl_corner [ndl_env NDL_CORNER ""]
set ndl_run [ndl_env NDL_BLOCK_RUN build/block]
set ndl_out_dir [ndl_env NDL_STA_OUT build/block/sta]
set ndl_lib_dir [ndl_env NDL_LIB_DIR build/lib]
set ndl_sdc [ndl_env NDL_SDC block/crossing16.sdc]
set ndl_kit_dir [ndl_env PDK_ROOT ""]/sky130A/libs.ref/sky130_fd_sc_hd/lib
set ndl_cells [ndl_env NDL_CELLS ""]
# five decimals: 10 fs and 10 aF, well under the hand sum's bound
set ndl_digits 5
set ndl_fields {slew cap input_pin}

set ndl_inputs [list \
  liberty $ndl_kit_dir/sky130_fd_sc_hd__$ndl_corner.lib \
  liberty $ndl_lib_dir/nodomainleak__$ndl_corner.lib \
  verilog $ndl_run/6_final.v \
  spef $ndl_run/6_final.spef \
  sdc $ndl_sdc]
foreach {ndl_kind ndl_path} $ndl_inputs {
  if { ![file readable $ndl_path] } {
    error "block/sta.tcl: no $ndl_kind file $ndl_path"
  }
}

foreach {ndl_kind ndl_path} $ndl_inputs {
  switch $ndl_kind {
    liberty { read_liberty $ndl_path }
    verilog { read_verilog $ndl_path }
    spef {
      link_design crossing16
      read_spef $ndl_path
    }
    sdc {
      read_sdc $ndl_path
      set_propagated_clock [all_clocks]
    }
  }
}
set_cmd_units -time ns -capacitance pF

file mkdir $ndl_out_dir
set ndl_result $ndl_out_dir/$ndl_corner.txt
set ndl_f [open $ndl_result w]
puts $ndl_f "# block/sta.tcl in OpenSTA [sta::version], corner $ndl_corner"
puts $ndl_f "# run $ndl_run"
foreach {ndl_kind ndl_path} $ndl_inputs {
  puts $ndl_f "# read $ndl_kind $ndl_path"
}
puts $ndl_f "# clocks propagated"
close $ndl_f

sta::redirect_file_append_begin $ndl_result
sta::report_line "=== units"
report_units
sta::report_line "=== annotation"
report_parasitic_annotation
sta::report_line "=== check_setup"
check_setup -verbose
sta::report_line "=== worst_slack"
report_worst_slack -max -digits $ndl_digits
report_worst_slack -min -digits $ndl_digits
foreach ndl_delay {max min} {
  sta::report_line "=== worst_path $ndl_delay"
  report_checks -path_delay $ndl_delay -format full -fields $ndl_fields -digits $ndl_digits -no_line_splits
}
foreach ndl_master $ndl_cells {
  set ndl_insts [get_cells -quiet -filter "ref_name == $ndl_master" *]
  sta::report_line "=== cell_path $ndl_master [llength $ndl_insts]"
  if { [llength $ndl_insts] > 0 } {
    set ndl_outputs [get_pins -of_objects $ndl_insts -filter "direction == output"]
    report_checks -path_delay max -through $ndl_outputs -format full -fields $ndl_fields \
      -digits $ndl_digits -no_line_splits
  }
}
sta::report_line "=== end"
sta::redirect_file_end
puts "block/sta.tcl: $ndl_result"
