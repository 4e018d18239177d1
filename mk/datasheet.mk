# DATASHEET PLOTS
# They are drawn from the last `make signoff` run and the records of `make model`.
.PHONY: datasheet
datasheet: core
	tclsh doc/figures.tcl build/signoff/kobra build/model build/layout/kobra_core.gds doc/figures
