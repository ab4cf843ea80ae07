read_liberty $::env(LIBERTY_TYPICAL)
read_verilog $::env(FLOW_NETLIST)
link_design ctrl

# OpenSTA takes the activity of every clock-network pin from its clock and not from the
# VCD, so each clock is given the rate and duty that its port shows in the dump. The input
# clock is slower than the loop's own rate, because the loop is parked between windows.
foreach clock {cmp_i cmp_r clk} {
  set name [string toupper $clock]
  set period [expr {1e9 / $::env(F_$name)}]
  set high [expr {$period * $::env(DUTY_$name)}]
  create_clock -name $clock -period $period -waveform [list 0 $high] [get_ports $clock]
}
set_clock_groups -asynchronous -group {cmp_i} -group {cmp_r} -group {clk}
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_units
report_parasitic_annotation -report_unannotated

# activity of every pin from the gate-level run
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated

foreach clock {cmp_i cmp_r clk} {
  puts "registers $clock [llength [all_registers -clock [get_clocks $clock] -output_pins]]"
}
puts "registers all [llength [all_registers -output_pins]]"

report_power -digits 6
