RTL_SOURCES := rtl/kobra_ctrl.sv rtl/kobra_ctrl_cosim.sv

.PHONY: rtl logic

# CO-SIMULATION IMAGE
# spice/kobra_ctrl.spice runs this file through d_cosim
rtl: build/rtl/kobra_ctrl_cosim.vvp

build/rtl/kobra_ctrl_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -s kobra_ctrl_cosim -o $@ $(RTL_SOURCES)

# LOGIC BENCH
logic:
	tclsh bench/logic.tcl

# MODEL CODES
# The code against S21 through the whole model, at each corner's fitted parameters
MODEL_CODES_CORNERS := typ slow_hot fast_cold slow_cold
MODEL_CODES_SOURCES := rtl/kobra_ctrl.sv model/kobra_amp.sv model/kobra_selftest.sv model/kobra_model.sv tests/logic/tb_model_codes.sv

.PHONY: model-codes
model-codes: $(foreach corner,$(MODEL_CODES_CORNERS),build/model/codes_$(corner).csv)
	@for corner in $(MODEL_CODES_CORNERS); do \
		echo "$$corner:"; \
		tclsh bench/code_band.tcl build/model/codes_$$corner.csv || exit 1; \
	done

build/model/codes_%.csv: $(MODEL_CODES_SOURCES) model/fit/%/kobra_fit.svh
	@mkdir -p build/model
	iverilog -g2012 -s tb_model_codes -I model/fit/$* -o build/model/codes_$*.vvp $(MODEL_CODES_SOURCES)
	vvp -n build/model/codes_$*.vvp +corner=$* +csv=$@.tmp > build/model/codes_$*.log
	mv $@.tmp $@
