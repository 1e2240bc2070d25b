# Times the routed por_seq at the slow and fast corners with the SDC's 5% derate, on the
# parasitics that the flow extracted (6_final.spef), and prints one line per figure:
#   NG_SLACK <setup|hold> <corner> <ns>
# and ends with NG_STA_END. Worst slack includes recovery and removal checks.
# Environment: NG_RESULTS (the flow's results folder), NG_SDC, SLOW_LIB_FILES, FAST_LIB_FILES.
set results $::env(NG_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
set ::clock_tree_built 1
read_sdc $::env(NG_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4
  puts "NG_SLACK setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "NG_SLACK hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
check_setup -verbose
puts "NG_STA_END"
