set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set instances {frame decimator}

# routed design at the typical corner
read_liberty $::env(TYPICAL_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# OpenSTA prices a clock net at its SDC period whatever the dump holds, so
# every clock is redefined at its rate in the bench's window. the ring clocks
# are constrained at 40 MHz, well above the rate of any stream
set rates [dict create]
set summary [open $::env(SUKCCO_SUMMARY)]
while {[gets $summary line] >= 0} {
  if {[lindex $line 0] eq "clock"} {
    dict set rates [lindex $line 1] [lindex $line 2]
  }
}
close $summary
foreach clock [all_clocks] {
  set name [get_property $clock name]
  if {![dict exists $rates $name]} {
    error "the bench gives no rate for clock $name"
  }
  create_clock -name $name -period [dict get $rates $name] [get_ports $name]
}
set_propagated_clock [all_clocks]

read_vcd -scope sukcco_logic_tb/dut $::env(SUKCCO_VCD)
report_activity_annotation > $reports/6_power_annotation.rpt
report_power

# the flow runs flat, so an instance is the sum of the cells named under it.
# a cell the flow added (clock tree, repair and hold buffers) is counted with
# the instance whose cells alone it drives, and one that drives both
# instances or a port with the design alone
proc owners {cell} {
  global owned
  set name [get_full_name $cell]
  if {[dict exists $owned $name]} {
    return [dict get $owned $name]
  }
  dict set owned $name {}
  set found {}
  foreach pin [get_pins -quiet -of_objects $cell -filter "direction == output"] {
    # the tree's dummy loads leave their outputs open
    set net [get_nets -quiet -of_objects $pin]
    if {$net in {"" NULL}} continue
    if {[llength [get_ports -quiet -of_objects $net]]} {
      lappend found port
    }
    foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
      lappend found {*}[owners [get_cells -of_objects $load]]
    }
  }
  set found [lsort -unique $found]
  dict set owned $name $found
  return $found
}

set owned [dict create]
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  set prefix [lindex [split $name /] 0]
  if {$prefix in $instances && [string first / $name] > 0} {
    dict set owned $name [list $prefix]
  }
}

set scene [sta::cmd_scene]
set power [dict create]
foreach name $instances {
  dict set power $name 0.0
}
foreach cell [get_cells *] {
  set name [owners $cell]
  if {[llength $name] == 1 && [dict exists $power $name]} {
    dict set power $name [expr {[dict get $power $name] + [lindex [sta::instance_power $cell $scene] 3]}]
  }
}
set total [lindex [sta::design_power $scene] 3]
foreach name $instances {
  puts [format "%-10s %.2f uW" $name [expr {[dict get $power $name] * 1e6}]]
}
puts [format "%-10s %.2f uW" design [expr {$total * 1e6}]]

# cell area without fill
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller]} {
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}

# figures for flow/report.py, in watts and square microns
set annotated 0
set unannotated 0
set file [open $reports/6_power_annotation.rpt]
while {[gets $file line] >= 0} {
  switch -- [lindex $line 0] {
    vcd { set annotated [lindex $line 1] }
    unannotated { set unannotated [lindex $line 1] }
  }
}
close $file

set report [open $reports/6_power.rpt w]
puts $report "corner tt"
puts $report "pins annotated $annotated of [expr {$annotated + $unannotated}]"
foreach name $instances {
  puts $report "power $name [format %.4e [dict get $power $name]]"
}
puts $report "power design [format %.4e $total]"
puts $report "area design [format %.2f $area]"
close $report
