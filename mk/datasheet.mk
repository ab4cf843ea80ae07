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

# yield over mismatch draws, recorded and not run in CI
model-yield:
	python3 -m model.yield_table $(MODEL_PARAMS) > results/model_yield.txt

datasheet:
	python3 -m analysis.datasheet
	python3 -m analysis.datasheet_plots
