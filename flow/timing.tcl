set results $::env(RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $results/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

foreach corner {slow fast} {
  puts "setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4
  puts "hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4
}
puts "slacks end"

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded
  report_checks -scenes $corner -path_delay min -format full_clock_expanded
}
