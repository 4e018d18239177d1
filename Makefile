# KOBRA build and runs

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TOP_LINE := xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top
LEVELS := $(wildcard spice/*.spice)

.PHONY: all netlists build
all: build
build: netlists rtl core build/bench/lv_top.inc build/bench/hbt_top.inc

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# device lists for lv_vmax_v and vce_max_v, from the netlists
# The benches simulate the extracted core, which is flat and names the net n of
# cell k xk_n, so the core's nets are renamed to match.
build/bench/%_top.inc: bench/devnodes.tcl $(NETLISTS) $(LEVELS)
	@mkdir -p build/bench
	set -o pipefail; tclsh bench/devnodes.tcl $* "$(TOP_LINE)" $(NETLISTS) $(LEVELS) $(STDCELLS) | sed 's/xcore\.x\([1-4]\)\./xcore.x\1_/g' > $@.tmp
	mv $@.tmp $@

-include mk/*.mk

# CORE LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: core pex
core: build/layout/kobra_core.gds build/layout/kobra_core.spice

build/layout/npn13g2_nx%.gds: layout/kit_gds.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/kit_gds.py npn $* $@

# Magic exits 0 after a failed Tcl command, so the GDS is checked for
build/layout/kobra_core.gds: layout/kobra_core.tcl layout/kit_gds.py build/layout/npn13g2_nx1.gds build/layout/npn13g2_nx3.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kobra_core.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/kit_gds.py extblock $@

# the core's view for LVS and for schematic runs carries its gain cell
build/layout/kobra_core.spice: build/xschem/kobra_cell.spice spice/kobra_core.spice
	@mkdir -p build/layout
	cat $^ > $@

# S-parameters of the core between the lumped lines at typ, schematic and extracted
CORE_SIM := signoff sim signoff/core.toml core --corner typ
pex: core
	signoff extract signoff/core.toml kobra_core
	@set -o pipefail; \
	schematic=$$($(CORE_SIM) --schematic | grep '^core typ: ' | sed 's/^core typ: //') && \
	extracted=$$($(CORE_SIM) | grep '^core typ: ' | sed 's/^core typ: //') && \
	printf '%s\n%s\n' "$$schematic" "$$extracted" | tclsh bench/side_by_side.tcl

# RUNS
CONFIG := signoff/kobra.toml
SIM := signoff sim $(CONFIG)
CORNERS := typ,slow_hot,fast_cold,slow_cold
TONE ?= 5G
LEVEL ?= -35

.PHONY: typ corners mc selftest signoff test
typ: build
	$(SIM) sp selftest --corner typ

corners: build
	$(SIM) sp selftest --corner $(CORNERS)

mc: build
	$(SIM) detector comparator --corner typ --samples 20

# the arguments are checked before anything is built or run
selftest:
	@args=$$(tclsh bench/tone_args.tcl '$(TONE)' '$(LEVEL)') && \
	$(MAKE) --no-print-directory build && \
	$(SIM) selftest --corner typ $$args

signoff: build
	signoff run $(CONFIG)

test: build
	tclsh tests/all.tcl

# each block's shortest bench at the corner crossings, once, outside CI
CROSSINGS := fast_hot_low,fast_hot_high,slow_devices_fast_passives,fast_devices_slow_passives
.PHONY: crossings
crossings: build
	signoff sim bench/crossings.toml sp bias mute detector comparator --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
