# paths from flow/run.sh
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_TIMING)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

# parasitics of the routed design, worst RC with the slow cells and best RC with the fast ones
foreach {corner rules} [list slow $::env(RC_MAX) fast $::env(RC_MIN)] {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $results/final_$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $results/final_$corner.spef
}

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set report [open $out w]

set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
puts $report "constraint_problems [llength $problems]"
check_setup -verbose

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [worst_slack -$side -corner $corner]]
    report_checks -path_delay $side -corner $corner -format full_clock_expanded -digits 3
  }
}

# logic cells and their area, without taps, fill and decaps
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[[ord::get_db] getTech] getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" [expr {$area / $units / $units}]]

set die [[ord::get_db_block] getDieArea]
puts $report [format "die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $units / $units}]]

close $report
