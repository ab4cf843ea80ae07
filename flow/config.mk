export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/ctrl.sv)
export SDC_FILE           = $(FLOW_SOURCE)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's slow and fast Liberty
export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform reads the abc target from the first -period in the SDC and can't
# follow its Tcl variables, so the input clock is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
