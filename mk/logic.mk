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
