COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/ctrl.sv rtl/ctrl_wrap.v
COSIM_LIBRARY := $(COSIM_DIR)/ctrl_wrap.so
VLNGGEN       := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names the library after the first .v file and quits with status 0
# on failure, so the old library is removed first and its presence checked.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)/ctrl_wrap_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b -- $(VLNGGEN) --top-module ctrl_wrap \
		$(abspath rtl/ctrl.sv) $(abspath rtl/ctrl_wrap.v) </dev/null
	test -f $@
