MODEL_DIR     := build/model-results
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_LIST    := tt,ss_cold,ff_hot
MODEL_PARAMS  := $(foreach corner,$(MODEL_CORNERS),results/model_params_$(corner).json)

.PHONY: model-results model-yield datasheet

# model bench at each corner, and the logic and flow benches, recorded
model-results: all
	mkdir -p $(MODEL_DIR)
	$(SIGNOFF_SIM) model --corner $(MODEL_LIST) --samples 0 -j 3 \
	  --out $(MODEL_DIR)/model | tee $(MODEL_DIR)/model.log
	$(SIGNOFF_SIM) logic flow --samples 0 -j 1 --out $(MODEL_DIR)/logic | tee $(MODEL_DIR)/logic.log
	python3 -m analysis.collect_figures $(MODEL_DIR)/model | sed '1s/make characterize/make model-results/' \
	  > results/model_figures.csv
	python3 -m analysis.collect_figures $(MODEL_DIR)/logic | sed '1s/make characterize/make model-results/' \
	  > results/logic_figures.csv
	for corner in $(MODEL_CORNERS); do \
	  python3 -m model.record $(MODEL_DIR)/model/spec/model/$$corner $$corner results; done

# yield over mismatch draws with the comparators' delay sigma of results/comparator_mismatch.csv
# (make comparator-mismatch), the same draws as the model bench's row at ff_hot, and those draws
# held to the convert bench under mismatch of results/mismatch_fullscale.txt (make
# mismatch-fullscale); recorded and not run in CI
model-yield:
	python3 -m model.yield_table $(MODEL_PARAMS) > results/model_yield.txt.new \
	  || { rm -f results/model_yield.txt.new; false; }
	python3 -m model.fullscale_check $(MODEL_PARAMS) > results/model_fullscale_check.txt.new \
	  || { rm -f results/model_yield.txt.new results/model_fullscale_check.txt.new; false; }
	mv results/model_yield.txt.new results/model_yield.txt
	mv results/model_fullscale_check.txt.new results/model_fullscale_check.txt

datasheet:
	python3 -m analysis.datasheet
	python3 -m analysis.datasheet_plots
