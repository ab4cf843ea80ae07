FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/ctrl/base
FLOW_SOURCES := rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/run.sh mk/flow.mk
FLOW_DONE    := $(FLOW_DIR)/flow.done

.PHONY: flow
flow: $(FLOW_DONE)

# the stamp is written last, so a broken run is never up to date
$(FLOW_DONE): $(FLOW_SOURCES)
	flow/run.sh
	for result in 6_final.v 6_final.spef 6_final.odb; do test -s $(FLOW_RESULTS)/$$result; done
	test -s $(FLOW_DIR)/logs/ihp-sg13g2/ctrl/base/5_2_route.json
	touch $@
