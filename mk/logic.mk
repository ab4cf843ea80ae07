LOGIC_DIR  := build/logic/bench
LOGIC_CASE ?= tt_16n
LOGIC_SIM  ?= rtl

.PHONY: logic logic-case

# the control's RTL and mapped-netlist cases and its reset test, as the logic bench runs them
logic:
	mkdir -p $(LOGIC_DIR)
	python3 -m analysis.logic_bench --out $(LOGIC_DIR) | tee $(LOGIC_DIR).log

# one case again after make logic, e.g. make logic-case LOGIC_CASE=tt_near_end LOGIC_SIM=gate
logic-case:
	vvp -n $(LOGIC_DIR)/$(LOGIC_SIM).vvp +case=$(LOGIC_DIR)/cases/$(LOGIC_CASE).case \
	  $(if $(filter gate,$(LOGIC_SIM)),+sdf=build/logic/ctrl_gate.sdf)
