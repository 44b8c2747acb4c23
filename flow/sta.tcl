# Routed quadclk_ctl at one corner: the flow's final database, constraints and
# extracted parasitics, with only that corner's libraries loaded
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# constraints as the timer holds them
puts "== clocks"
report_clock_properties
puts "== sdc"
write_sdc -no_timestamp $::env(STA_OUT)/constraints.sdc
puts "written $::env(STA_OUT)/constraints.sdc"

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== slack"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

puts "== setup paths"
report_checks -path_delay max -group_path_count 1 -digits 2
puts "== hold paths"
report_checks -path_delay min -group_path_count 1 -digits 2
puts "== end"
