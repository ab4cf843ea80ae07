define_corners slow fast
read_liberty -corner slow $::env(LIBERTY_SLOW)
read_liberty -corner fast $::env(LIBERTY_FAST)
read_verilog $::env(FLOW_NETLIST)
link_design ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_units
report_parasitic_annotation -report_unannotated

# every timed endpoint, worst path each
foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "checks $scene $check"
    report_checks -path_delay $delay -scenes $scene -group_path_count 100000 \
      -endpoint_path_count 1 -format end -digits 3
  }
}
puts "checks done"
