SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

.PHONY: all netlist logic logic-test measure-test sim mc headroom test clean

all: netlist logic

# LOGIC
LOGIC := build/logic
LOGIC_PARTS := logic/thurcmp_seq_pkg.sv logic/thurcmp_seq_always.sv logic/thurcmp_seq_core.sv
LOGIC_RTL := $(LOGIC_PARTS) logic/thurcmp_seq.sv
LOGIC_MODELS := $(LOGIC)/sg13g2_stdcell_icarus.v $(STDCELL)/verilog/sg13g2_udp.v

logic: $(LOGIC)/thurcmp_seq.v $(LOGIC)/thurcmp_seq.sp

$(LOGIC)/thurcmp_seq.v: logic/synth.tcl $(LOGIC_PARTS)
	@mkdir -p $(LOGIC)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC)/synth.log -c logic/synth.tcl
	@grep -e '^=== ' -e 'cells$$' $(LOGIC)/thurcmp_seq.stat

$(LOGIC)/thurcmp_seq.sp: scripts/gate_spice.tcl $(LOGIC)/thurcmp_seq.v $(STDCELL)/spice/sg13g2_stdcell.spice
	tclsh scripts/gate_spice.tcl $(LOGIC)/thurcmp_seq.v $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Icarus rejects the ifnone edge paths of the kit models. They are zero-delay timing paths with no
# function, so only those two-line statements are removed from a copy.
$(LOGIC)/sg13g2_stdcell_icarus.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(LOGIC)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@

$(LOGIC)/rtl.vvp: $(LOGIC_RTL) tests/logic/thurcmp_seq_tb.sv $(LOGIC_MODELS)
	iverilog -g2012 -o $@ -s thurcmp_seq_tb $^

# The gate netlist holds the two parts only, so the RTL top wires them as in the SPICE top.
$(LOGIC)/gate.vvp: logic/thurcmp_seq_pkg.sv logic/thurcmp_seq.sv $(LOGIC)/thurcmp_seq.v tests/logic/thurcmp_seq_tb.sv $(LOGIC_MODELS)
	iverilog -g2012 -o $@ -s thurcmp_seq_tb $^

logic-test: $(LOGIC)/rtl.vvp $(LOGIC)/gate.vvp $(LOGIC)/thurcmp_seq.sp spice/thurcmp_seq.spice
	@echo "RTL"
	vvp -n $(LOGIC)/rtl.vvp
	@echo "gate netlist"
	vvp -n $(LOGIC)/gate.vvp
	PDK_ROOT=$(PDK_ROOT) tclsh tests/logic/gate_spice.test

# NETLISTS
NETLIST := build/netlist
CELLS := thurcmp_bias thurcmp_stage1 thurcmp_stage2 thurcmp_output thurcmp_pdsw
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

netlist: $(CELLS:%=$(NETLIST)/%.spice)

# Xschem can exit 1 without a netlist when $HOME/.xschem is missing, so it is created first.
# Undo is kept in memory, so no temporary undo directory is made on disk for each run.
$(NETLIST)/%.spice: cells/%.sch cells/%.sym $(XSCHEMRC)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST) -N $*.spice $< \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@ is missing or empty"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

# SIMULATION
CONFIG := signoff/thurcmp.toml
CORNER ?= tt
JOBS ?= 4

# CORNER takes a process (tt, ss, ff) or a corner of the configuration. A process maps to its
# corner, ss to ss_cold when TEMP is below zero. VDD, TEMP and CODE then override that corner.
SIM_CORNER = $(if $(filter ss,$(CORNER)),$(if $(filter -%,$(TEMP)),ss_cold,ss_hot),$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
SIM_AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(CODE),--at code=$(CODE))

sim: netlist logic
	signoff sim $(CONFIG) delay current wake --corner $(SIM_CORNER) $(SIM_AT) -j $(JOBS)

mc: netlist
	signoff sim $(CONFIG) offset --corner tt --samples 40 $(if $(CODE),--at code=$(CODE)) -j $(JOBS)

headroom: netlist
	signoff sim $(CONFIG) headroom --corner tt,ss_cold,ss_hot,ff_hot --schematic --at code=7 -j $(JOBS)

# TEST
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

measure-test:
	tclsh tests/measure.test

# The pending list is printed first, so that the verdict of signoff is the last line.
test: netlist logic logic-test measure-test
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
