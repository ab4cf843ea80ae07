export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/ctrl.sv)
export SDC_FILE           = $(FLOW_SOURCE)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's slow and fast Liberty
export CORNERS = slow fast

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.7

# The platform reads the abc target from the first -period in the SDC and can't
# follow its Tcl variables, so the input clock is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# mapping
# Every path has microseconds of slack, so abc maps for area and the ports are
# left without buffers.
export ABC_AREA          = 1
export DONT_BUFFER_PORTS = 1

# Sizing stays on the single-drive cells, whose leakage is about half that of the
# doubled ones, and the platform adds its own list to this one.
export DONT_USE_CELLS = sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 \
  sg13g2_and4_2 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 sg13g2_dfrbpq_2 \
  sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_mux2_2 sg13g2_nand2_2 \
  sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 \
  sg13g2_or3_2 sg13g2_or4_2

# clock tree
# The clocks run at tens of kHz, where skew costs nothing against their periods.
# The tree is built from the smallest buffer in clusters of up to 40 sinks and
# without dummy loads, and hold repair after CTS covers what balancing would have.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sg13g2_buf_1 \
  -root_buf sg13g2_buf_1 -sink_clustering_size 40 -sink_clustering_max_diameter 400 \
  -dont_use_dummy_load
