# Routed pap_counter in OpenSTA with one corner's Liberty loaded: FLOW_CORNER (slow or fast),
# the ORFS results in FLOW_RESULTS, reports into FLOW_OUT
set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out     $::env(FLOW_OUT)
set libs    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
array set lib_of {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# DESIGN
read_liberty $libs/$lib_of($corner)
read_db $results/6_final.odb
# the flow's own SDC, whose 5 % derates apply to cells and nets
read_sdc [file dirname [info script]]/pap_counter.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORTS
set rpt $out/sta_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input} -digits 4 > $rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input} -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
check_setup -verbose >> $rpt

# FIGURES
# worst over every check of the kind: setup with recovery and clock gating, hold with removal
puts "corner $corner"
foreach clock [all_clocks] {
  puts [format "clock %s period %.5f" [get_name $clock] [get_property $clock period]]
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set cells 0
set cell_area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set core [$block getCoreArea]
set core_area [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]
puts [format "cells %d" $cells]
puts [format "cell area %.2f um2" $cell_area]
puts [format "core area %.2f um2" $core_area]
