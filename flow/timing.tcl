read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_sdc $::env(SDC_FILE)
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(TIMING_REPORT) w]

foreach port [all_inputs] {
  puts $report "port input [get_full_name $port]"
}
foreach port [all_outputs] {
  puts $report "port output [get_full_name $port]"
}

# -unconstrained keeps a path that has lost its constraint, and its slack reads INF
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    foreach from [all_inputs] {
      foreach to [all_outputs] {
        foreach path [find_timing_paths -unconstrained -from $from -to $to -path_delay $delay -scenes $corner] {
          puts $report "path $corner $check [get_full_name $from] [get_full_name $to] [get_property $path slack]"
        }
      }
    }
  }
}

# drc markers of the detailed router, nets left without wires, antenna faults
set block [ord::get_db_block]
foreach category [$block getMarkerCategories] {
  puts $report "violations drc_[$category getName] [$category getMarkerCount]"
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $report "violations unrouted $unrouted"
puts $report "violations antenna [check_antennas]"

puts $report "end"
close $report
