foreach library $::env(REPORT_LIBERTY) {
  read_liberty $library
}
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc figure { name value } {
  puts "$name = $value"
}

# timing
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]
figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]

if { $::env(REPORT_LAYOUT) } {
  set block [ord::get_db_block]

  # antenna and placement
  figure antenna_violations [check_antennas -verbose]
  figure placement_violations [catch { check_placement -verbose }]

  # unrouted nets
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] ni {SIGNAL CLOCK} } {
      continue
    }
    set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $terminals > 1 && [$net getWire] eq "NULL" } {
      puts "unrouted net [$net getName]"
      incr unrouted
    }
  }
  figure unrouted_nets $unrouted

  # cells and area
  set cells 0
  set fill 0
  set area 0.0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if { [$master isFiller] } {
      incr fill
      continue
    }
    incr cells
    set area [expr { $area + [$master getWidth] * [$master getHeight] }]
  }
  set units [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  figure cell_count $cells
  figure fill_count $fill
  figure cell_area_um2 [format %.1f [expr { $area / $units / $units }]]
  figure die_area_um2 [format %.1f [expr { [$die dx] * [$die dy] / double($units) / $units }]]
}
