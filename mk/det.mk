# DAC schematic from its generator
xschem/kobra_dac.sch: xschem/kobra_dac.tcl
	tclsh $< $@
