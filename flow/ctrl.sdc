# clocks at their fastest
# The input loop at 1 uA over range never runs faster than about 2 us a period,
# and half of that leaves margin for the comparator delay and the fast corner.
set input_period     1000.0
set reference_period 20000.0
set host_period      30517.578

create_clock -name cmp_i -period $input_period     [get_ports cmp_i]
create_clock -name cmp_r -period $reference_period [get_ports cmp_r]
create_clock -name clk   -period $host_period      [get_ports clk]

set_clock_groups -asynchronous -group {cmp_i} -group {cmp_r} -group {clk}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host interface
# The host drives rst_n and en from flops on its own 32.768 kHz clock and reads the
# result on its next edge, so a tenth of its period goes to its logic and wires.
set_input_delay  [expr {0.1 * $host_period}] -clock clk [get_ports {rst_n en}]
set_output_delay [expr {0.1 * $host_period}] -clock clk [get_ports {code[*] ovf valid}]

# park to the input steering switch
# The switch has no clock, and it must turn within a quarter of the fastest input
# period, before the released ramp moves far from its upper turning point.
set_output_delay [expr {0.25 * $input_period}] -clock cmp_i [get_ports park_i]
