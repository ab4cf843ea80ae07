CHARACTERIZE_DIR     := build/characterize
CHARACTERIZE_CORNERS := tt,ss_cold,ff_hot
CHARACTERIZE_INPUTS  := 1e-9,4e-9,8e-9,12e-9,16e-9,20e-9,24e-9,28e-9,31e-9
CHARACTERIZE_JOBS    ?= 2

.PHONY: characterize

# recorded figures of the datasheet, transistors with the extracted core
characterize: all
	mkdir -p $(CHARACTERIZE_DIR)
	$(SIGNOFF_SIM) convert --corner $(CHARACTERIZE_CORNERS) --at iin=$(CHARACTERIZE_INPUTS) \
	  --samples 0 -j $(CHARACTERIZE_JOBS) --out $(CHARACTERIZE_DIR)/convert | tee $(CHARACTERIZE_DIR)/convert.log
	$(SIGNOFF_SIM) startup window tripgen steer comparator --corner $(CHARACTERIZE_CORNERS) \
	  --samples 0 -j $(CHARACTERIZE_JOBS) --out $(CHARACTERIZE_DIR)/blocks | tee $(CHARACTERIZE_DIR)/blocks.log
	$(SIGNOFF_SIM) power --corner tt --samples 0 -j 1 --out $(CHARACTERIZE_DIR)/power \
	  | tee $(CHARACTERIZE_DIR)/power.log
	python3 -m analysis.collect_figures $(CHARACTERIZE_DIR)/convert $(CHARACTERIZE_DIR)/blocks \
	  $(CHARACTERIZE_DIR)/power > $(CHARACTERIZE_DIR)/characterization.csv
	python3 -m analysis.layout_size $(LAYOUT_GDS) >> $(CHARACTERIZE_DIR)/characterization.csv
	cp $(CHARACTERIZE_DIR)/characterization.csv results/characterization.csv
