.PHONY: flow

# CONTROLLER LAYOUT
# The stock OpenROAD flow for kobra_ctrl, routed and filled in build/flow
flow:
	tclsh flow/run.tcl build/flow
