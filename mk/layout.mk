LAYOUT_GDS     := build/layout/core.gds
LAYOUT_SOURCES := layout/core.py spice/core.spice spice/comparator.spice spice/tripgen.spice
LAYOUT_LYP     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SOURCES) mk/layout.mk
	python3 layout/core.py
	test -f $@

# committed picture of the core, see doc/core_layout.txt
layout-png: $(LAYOUT_GDS)
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd lyp=$(LAYOUT_LYP) -rd png=doc/core_layout.png \
	  -rd width=900 -rd height=900 -r layout/render.py
