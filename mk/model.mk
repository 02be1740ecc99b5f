# Chain model tables, outside CI

MODEL_CORNERS ?= tt ss_hot
MODEL_RUNS    := build/model

.PHONY: model-tables

# Fit the model at each corner and keep its tables in model/tables/
# The files are copied unchanged from the model_fit run, whose first line
# names the sweep that made them.
model-tables: build
	@mkdir -p $(MODEL_RUNS); for corner in $(MODEL_CORNERS); do \
	  out=$(MODEL_RUNS)/fit-$$corner; tables=$$out/spec/model_fit/$$corner/tables; \
	  echo "model-tables: signoff sim $(CONFIG) model_fit --corner $$corner"; \
	  signoff sim $(CONFIG) model_fit --corner $$corner --samples 0 --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
	  test -s $$tables/drv_core.table || { echo "model-tables: model_fit left no tables at $$corner, see $$out.log"; exit 1; }; \
	  rm -rf model/tables/$$corner; mkdir -p model/tables; cp -r $$tables model/tables/$$corner; \
	  echo "model-tables: wrote model/tables/$$corner"; \
	done

# Model records, from the committed tables only
MODEL_RECORDS := $(MODEL_RUNS)/records
MODEL_TABLES  := $(foreach corner,$(MODEL_CORNERS),$(corner)=model/tables/$(corner))

.PHONY: im3 ofdm

# Sweep two tones and an 802.11a burst through the model
im3 ofdm:
	@mkdir -p $(MODEL_RECORDS)
	@echo "$@: model/model_records.py on $(MODEL_TABLES), work files in $(MODEL_RECORDS)/$@"
	python3 model/model_records.py $@ --tables $(MODEL_TABLES) --work $(MODEL_RECORDS)/$@ \
		--out doc/$@.md --command "make $@"
