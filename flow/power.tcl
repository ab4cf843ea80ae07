read_liberty $::env(LIBERTY_TYPICAL)
read_verilog $::env(FLOW_NETLIST)
link_design ctrl

# clocks at the rates of the converter run
create_clock -name cmp_i -period [expr {1e9 / $::env(F_CMP_I)}] [get_ports cmp_i]
create_clock -name cmp_r -period [expr {1e9 / $::env(F_CMP_R)}] [get_ports cmp_r]
create_clock -name clk   -period [expr {1e9 / $::env(F_CLK)}]   [get_ports clk]
set_clock_groups -asynchronous -group {cmp_i} -group {cmp_r} -group {clk}
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_units
report_parasitic_annotation -report_unannotated

# en and rst_n stay high through a conversion
set_power_activity -input_ports {en rst_n} -density 0 -duty 1

# Static inputs leave every flop output at zero activity after propagation, so each
# flop output is given one transition in ten edges of its own clock. Over a conversion
# the Gray input counter moves one of its eight bits an edge and the period counter
# about two of its five, so the two comparator domains average near 0.1 a flop, and
# the host domain far less.
foreach clock {cmp_i cmp_r clk} {
  set outputs [all_registers -clock [get_clocks $clock] -output_pins]
  puts "registers $clock [llength $outputs]"
  set period [get_property [get_clocks $clock] period]
  set_power_activity -pins $outputs -density [expr {0.1 / $period}]
}
puts "registers all [llength [all_registers -output_pins]]"

report_power -digits 6
