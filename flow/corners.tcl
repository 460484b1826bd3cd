# Worst setup and hold slack of the routed cal_fsm at each corner, with the flow's parasitics
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
