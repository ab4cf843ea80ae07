CROSSINGS_CONFIG  := analysis/crossings.toml
CROSSINGS_CORNERS := tt,ss_cold,ff_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_cold_high,ff_hot_low
CROSSINGS_JOBS    ?= 2
CROSSINGS_DIR     := build/crossings

.PHONY: crossings

# locked corners and the crossings of their ranges, recorded
crossings: all
	mkdir -p $(CROSSINGS_DIR)
	signoff sim $(CROSSINGS_CONFIG) convert --corner $(CROSSINGS_CORNERS) --at iin=4e-9,16e-9,28e-9 \
	  --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/convert | tee $(CROSSINGS_DIR)/convert.log
	signoff sim $(CROSSINGS_CONFIG) tripgen steer comparator --corner $(CROSSINGS_CORNERS) \
	  --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/blocks | tee $(CROSSINGS_DIR)/blocks.log
	python3 -m analysis.crossings_table $(CROSSINGS_CORNERS) $(CROSSINGS_DIR)/convert $(CROSSINGS_DIR)/blocks \
	  > $(CROSSINGS_DIR)/crossings.txt
	cp $(CROSSINGS_DIR)/crossings.txt results/crossings.txt
