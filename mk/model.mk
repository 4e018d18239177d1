MODEL_CORNERS := typ slow_hot fast_cold slow_cold

.PHONY: model

# FITTED MODEL
# Each corner's fit is copied into model/fit, then the long records (compression
# and the code against S21) are written from the copies into build/model.
model: build
	@mkdir -p build/model
	@set -e; for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/model/runs/$$corner; \
		mkdir -p model/fit/$$corner; \
		cp build/model/runs/$$corner/spec/model/$$corner/kobra_fit.svh model/fit/$$corner/kobra_fit.svh; \
	done
	tclsh model/fit_records.tcl build/model build/model/runs $(MODEL_CORNERS)
	$(MAKE) --no-print-directory model-codes
