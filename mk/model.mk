# Kreslo regulator model

MODEL_RUN := build/model-records-run

.PHONY: model-test model-records

# Check the model's arithmetic and parsing
model-test:
	python3 -m unittest -v tests.test_model

# Run the model over line and load, and its noise, at the three corners, outside CI
model-records: build
	rm -rf build/model-records
	$(SIGNOFF) sim sweeps/model.toml model_records --corner tt,ss_cold,ff_hot -j 2 --out $(MODEL_RUN)
	python3 -m model.report
	python3 -m model.plots
