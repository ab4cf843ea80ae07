LOGIC_POWER_DIR := build/logic_power
LOGIC_RATES     ?= 26.98e3 27.85e3

.PHONY: logic-power

# the control's gate-level activity run and its OpenSTA power alone, at given comparator rates in Hz
logic-power: flow
	python3 -m analysis.power_bench --rates $(LOGIC_RATES) --out $(LOGIC_POWER_DIR)
