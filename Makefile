SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

.PHONY: all netlist logic logic-test measure-test records-test wake-table-test sim mc headroom clamps test clean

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

# MODEL
# The analog model with its delay testbench, and the model bench at one corner. At tt the bench's
# parameter file is kept as tests/cases/model_tt.params for the benches around the model.
MODEL := build/model
MODEL_RUN = $(MODEL)/$(SIM_CORNER)/spec/model/$(SIM_CORNER)

.PHONY: model model-test

$(MODEL)/delay_tb.vvp: model/thurcmp_analog_model.sv model/delay_tb.sv
	@mkdir -p $(MODEL)
	iverilog -g2012 -o $@ -s delay_tb $^

$(MODEL)/hysteresis_tb.vvp: model/thurcmp_analog_model.sv model/hysteresis_tb.sv
	@mkdir -p $(MODEL)
	iverilog -g2012 -o $@ -s hysteresis_tb $^

model: netlist layout $(MODEL)/delay_tb.vvp $(MODEL)/hysteresis_tb.vvp
	signoff sim $(CONFIG) model --corner $(SIM_CORNER) -j $(JOBS) --out $(MODEL)/$(SIM_CORNER)
	$(if $(filter tt,$(SIM_CORNER)),cp $(MODEL_RUN)/thurcmp_model.params tests/cases/model_tt.params)

model-test:
	tclsh tests/model/model.test

# MACRO MODEL BENCHES
# The RTL sequencer around the analog model, on the parameters of the model bench at tt.
MODEL_MACRO := $(LOGIC_RTL) model/thurcmp_analog_model.sv model/thurcmp_model.sv
MODEL_PARAMS := tests/cases/model_tt.params

.PHONY: logic-bench

$(LOGIC)/model_tb.vvp: $(MODEL_MACRO) tests/logic/thurcmp_model_tb.sv $(LOGIC_MODELS)
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s thurcmp_model_tb $^

$(LOGIC)/reset_tb.vvp: $(MODEL_MACRO) tests/logic/thurcmp_reset_tb.sv $(LOGIC_MODELS)
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s thurcmp_reset_tb $^

logic-bench: $(LOGIC)/model_tb.vvp $(LOGIC)/reset_tb.vvp $(MODEL_PARAMS)
	vvp -n $(LOGIC)/model_tb.vvp +thurcmp_params=$(MODEL_PARAMS)
	vvp -n $(LOGIC)/reset_tb.vvp +thurcmp_params=$(MODEL_PARAMS)

# FLOW
# Both parts of the sequencer placed and routed in the stock OpenROAD flow, into build/flow.
.PHONY: flow flow-test

flow:
	PDK_ROOT=$(PDK_ROOT) tclsh flow/run.tcl

flow-test:
	tclsh tests/flow.test

# NETLISTS
NETLIST := build/netlist
CELLS := thurcmp_bias thurcmp_stage1 thurcmp_stage2 thurcmp_hyst thurcmp_core thurcmp_output thurcmp_pdsw thurcmp_seqpower
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

netlist: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/thurcmp_core.spice: cells/thurcmp_bias.sch cells/thurcmp_stage1.sch cells/thurcmp_stage2.sch cells/thurcmp_hyst.sch

# Xschem can exit 1 without a netlist when $HOME/.xschem is missing, so it is created first.
# Undo is kept in memory, so no temporary undo directory is made on disk for each run.
$(NETLIST)/%.spice: cells/%.sch cells/%.sym $(XSCHEMRC)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(NETLIST) -N $*.spice $< \
	  || { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@ is missing or empty"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

# SIMULATION
CONFIG := signoff/thurcmp.toml
RECORDS_CONFIG := records/thurcmp.toml
CORNER ?= tt
JOBS ?= 4

# CORNER takes a process or a corner of the configuration. A process maps to its corner, ss to
# ss_cold when TEMP is below zero. VDD, TEMP and CODE then override that corner.
SIM_CORNER = $(if $(filter ss,$(CORNER)),$(if $(filter -%,$(TEMP)),ss_cold,ss_hot),$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

# make sim runs on the records configuration, which holds no rows, so it fails only when a
# simulation fails. sim_check.tcl stops on arguments outside the specification's ranges and
# maps a process (sf and fs too) to a corner of that configuration. CODE defaults to 7.
SIM_ARGUMENTS = $(RECORDS_CONFIG) '$(CORNER)' '$(VDD)' '$(TEMP)' '$(CODE)'

.PHONY: sim-check

sim-check:
	@tclsh scripts/sim_check.tcl $(SIM_ARGUMENTS) >/dev/null

SIM_AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --at code=$(or $(CODE),7) -j $(JOBS)

# Only the delay deck reads vcm, so the other two run apart, once.
sim: sim-check netlist logic layout
	corner=$$(tclsh scripts/sim_check.tcl $(SIM_ARGUMENTS)) && status=0 && \
	{ signoff sim $(RECORDS_CONFIG) delay --corner $$corner $(SIM_AT) --at vcm=0.1,0.35 --out build/sim/delay || status=1; } && \
	{ signoff sim $(RECORDS_CONFIG) current wake --corner $$corner $(SIM_AT) --out build/sim/current_wake || status=1; } && \
	exit $$status

mc: netlist
	signoff sim $(CONFIG) offset --corner $(SIM_CORNER) --samples 40 $(if $(CODE),--at code=$(CODE)) -j $(JOBS)

headroom: netlist
	signoff sim $(CONFIG) headroom --corner tt,ss_cold,ss_hot,ff_hot --schematic --at code=7 -j $(JOBS)

clamps: netlist
	signoff sim $(CONFIG) clamps --corner tt,ss_cold,ss_hot,ff_hot --schematic --at code=7 -j $(JOBS)

# LAYOUT
# The drawn core: Magic builds the GDS, signoff checks it with the kit's decks and extracts it.
LAYOUT := build/layout
CORE_CONFIG := signoff/thurcmp_core.toml
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout drc lvs pex layout-png

LEAVES := thurcmp_core thurcmp_output thurcmp_pdsw thurcmp_seqpower

layout: $(LEAVES:%=$(LAYOUT)/%.gds) $(LAYOUT)/thurcmp_analog.gds

# A Tcl error leaves Magic at its prompt, where the empty input ends it without a GDS, so the
# GDS is removed first and checked afterwards. Each leaf alone, then the macro, whose script
# draws every leaf again in its own session and writes the LEF abstract too.
define magic_run
@mkdir -p $(LAYOUT)
@rm -f $(LAYOUT)/$(1).gds
PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl \
  </dev/null >$(LAYOUT)/$(1).log 2>&1 || { cat $(LAYOUT)/$(1).log; rm -f $(LAYOUT)/$(1).gds; exit 1; }
@grep -e '^thurcmp_[a-z]*:' -e '^Magic DRC' $(LAYOUT)/$(1).log || true
@test -s $(LAYOUT)/$(1).gds || { cat $(LAYOUT)/$(1).log; echo "$(LAYOUT)/$(1).gds was not written"; exit 1; }
endef

$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl
	$(call magic_run,$*)

$(LAYOUT)/thurcmp_core.gds $(LAYOUT)/thurcmp_analog.gds: layout/thurcmp_hyst.tcl

# The leaves come first, since the macro's session writes the seqpower implant cell again.
$(LAYOUT)/thurcmp_analog.gds: layout/thurcmp_analog.tcl layout/draw.tcl $(LEAVES:%=$(LAYOUT)/%.gds)
	$(call magic_run,thurcmp_analog)
	@test -s $(LAYOUT)/thurcmp_analog.lef || { echo "$(LAYOUT)/thurcmp_analog.lef was not written"; exit 1; }

# The core alone, then the whole analog path.
ANALOG_CONFIG := signoff/thurcmp_analog.toml

drc: layout netlist
	signoff run $(CORE_CONFIG) --only drc
	signoff run $(ANALOG_CONFIG) --only drc

lvs: layout netlist
	signoff extract $(CORE_CONFIG) thurcmp_core
	signoff extract $(ANALOG_CONFIG) thurcmp_analog

pex: layout netlist logic
	signoff sim $(CORE_CONFIG) delay --corner $(SIM_CORNER) $(PEX_AT)
	signoff sim $(CONFIG) delay --corner $(SIM_CORNER) $(PEX_AT)

PEX_AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --at code=$(or $(CODE),7) -j $(JOBS)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT)/thurcmp_core.gds doc/thurcmp_core_layout.png \
	  $(KIT)/libs.tech/klayout/tech/sg13g2.lyp \
	  "thurcmp_core as drawn by layout/thurcmp_core.tcl, drawing layers and ports, made by make layout-png with scripts/layout_png.py in KLayout"
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT)/thurcmp_analog.gds doc/thurcmp_analog_layout.png \
	  $(KIT)/libs.tech/klayout/tech/sg13g2.lyp \
	  "thurcmp_analog as drawn by layout/thurcmp_analog.tcl and its leaf scripts, drawing layers and ports, made by make layout-png with scripts/layout_png.py in KLayout"

# RECORDS
# Long runs outside make test, each in its own folder under build/records. Run them without
# make -j, since every step already runs RECORD_JOBS simulations at once.
RECORDS := build/records
RECORD_JOBS ?= 2
CROSSINGS ?= $(foreach process,ss ff sf fs,$(foreach vdd,1.08 1.32,$(foreach temp,-40 125,$(process)_$(vdd)_$(temp)))) \
  tt_1.08_27 tt_1.32_27
RECORD_LABEL = make $(1) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice logic benches || echo ' with local changes')

.PHONY: crossings mcdelay pdpulse ramp

# CROSSINGS
# A crossing is PROCESS_VDD_TEMP, a corner of the records configuration. Every bench runs on the
# schematic at every crossing, then each delay row again on the extracted core at its slowest
# crossing. A run that fails does not stop the others. crossings.tcl then writes the table with
# that run marked as not run, and fails. CROSSINGS narrows the record.
CROSSING_RUNS := $(RECORDS)/crossings
crossing_sim = signoff sim $(RECORDS_CONFIG) $(1) --corner $(call list_of,$(CROSSINGS)) $(2) --schematic \
  -j $(RECORD_JOBS) --out $(CROSSING_RUNS)/$(3)

# The 10 mV runs skip the 5 mV step of the delay deck, which the runs at 5 mV make.
crossings: netlist logic layout
	rm -rf $(CROSSING_RUNS)
	-$(call crossing_sim,delay,--at code=0$(comma)7 --at vcm=0.1$(comma)0.35 --at overdrive=0.01,delay)
	-$(call crossing_sim,delay,--at code=7 --at vcm=0.1$(comma)0.35 --at overdrive=0.005,delay_5mv)
	-$(call crossing_sim,pdcurrent,,pdcurrent)
	-$(call crossing_sim,wake,--at code=7,wake)
	-tclsh scripts/crossings.tcl worst $(CROSSING_RUNS) $(CROSSINGS) > $(CROSSING_RUNS)/worst.txt
	-while read code overdrive crossing; do \
	  signoff sim $(RECORDS_CONFIG) delay --corner $$crossing --at code=$$code --at vcm=0.1,0.35 --at overdrive=$$overdrive \
	    -j $(RECORD_JOBS) --out $(CROSSING_RUNS)/extracted_code$${code}_$$overdrive; \
	done < $(CROSSING_RUNS)/worst.txt
	tclsh scripts/crossings.tcl table $(CROSSING_RUNS) doc/crossings.rst "$(call RECORD_LABEL,crossings)" $(CROSSINGS)

# REFERENCE CURRENT
# The delay, current and wake benches with the bench reference 20% below and above 2 uA, at the
# corners of the specification, on the extracted core. IREF_CORNERS narrows the record, and the
# table then holds only what ran.
IREF_RUNS := $(RECORDS)/iref
IREF_CORNERS ?= tt ss_cold ss_hot ff_hot
IREF_CURRENTS := 1.6e-6 2.4e-6
iref_sim = signoff sim $(RECORDS_CONFIG) $(1) --corner $(call list_of,$(IREF_CORNERS)) \
  --at iref_current=$(call list_of,$(IREF_CURRENTS)) $(2) -j $(RECORD_JOBS) --out $(IREF_RUNS)/$(3)

.PHONY: iref attrip

iref: netlist logic layout
	rm -rf $(IREF_RUNS)
	-$(call iref_sim,delay,--at code=0$(comma)7 --at vcm=0.1$(comma)0.35 --at overdrive=0.01,delay)
	-$(call iref_sim,delay,--at code=7 --at vcm=0.1$(comma)0.35 --at overdrive=0.005,delay_5mv)
	-$(call iref_sim,current,--at code=0$(comma)7,current)
	-$(call iref_sim,wake,--at code=7,wake)
	tclsh scripts/iref_table.tcl $(IREF_RUNS) doc/iref.rst "$(call RECORD_LABEL,iref)" "$(IREF_CURRENTS)" $(IREF_CORNERS)

# CURRENT AT THE TRIP
# DC sweeps of thurcmp_analog through the trip point at every code, both ends and the middle of
# the common mode, and the corners of the specification, on the extracted core.
ATTRIP_RUNS := $(RECORDS)/attrip
ATTRIP_CORNERS := tt ss_cold ss_hot ff_hot
ATTRIP_CODES := 0 1 2 3 4 5 6 7
ATTRIP_VCMS := 0.1 0.225 0.35

attrip: netlist layout
	rm -rf $(ATTRIP_RUNS)
	-signoff sim $(RECORDS_CONFIG) attrip --corner $(call list_of,$(ATTRIP_CORNERS)) --at code=$(call list_of,$(ATTRIP_CODES)) \
	  --at vcm=$(call list_of,$(ATTRIP_VCMS)) -j $(RECORD_JOBS) --out $(ATTRIP_RUNS)
	tclsh scripts/attrip_table.tcl $(ATTRIP_RUNS) doc/attrip.rst "$(call RECORD_LABEL,attrip)" "$(ATTRIP_CODES)" \
	  "$(ATTRIP_VCMS)" $(ATTRIP_CORNERS)

# HYSTERESIS
# DC sweeps of thurcmp_analog through the band at every code and both ends of the common mode at
# the corners of the specification, and at codes 0 and 7 at every crossing, on the schematic.
HYST_RUNS := $(RECORDS)/hysteresis
HYST_CORNERS := tt ss_cold ss_hot ff_hot
HYST_CODES := 0 1 2 3 4 5 6 7
HYST_VCMS := 0.1 0.35

.PHONY: hysteresis

hysteresis: netlist logic
	rm -rf $(HYST_RUNS)
	-signoff sim $(RECORDS_CONFIG) hysteresis --corner $(call list_of,$(HYST_CORNERS)) --at code=$(call list_of,$(HYST_CODES)) \
	  --at vcm=$(call list_of,$(HYST_VCMS)) --schematic -j $(RECORD_JOBS) --out $(HYST_RUNS)/corners
	-signoff sim $(RECORDS_CONFIG) hysteresis --corner $(call list_of,$(CROSSINGS)) --at code=0,7 \
	  --at vcm=$(call list_of,$(HYST_VCMS)) --schematic -j $(RECORD_JOBS) --out $(HYST_RUNS)/crossings
	tclsh scripts/hysteresis_table.tcl $(HYST_RUNS)/corners doc/hysteresis.rst "$(call RECORD_LABEL,hysteresis)" \
	  "$(HYST_CODES)" "$(HYST_VCMS)" $(HYST_CORNERS)
	tclsh scripts/hysteresis_table.tcl $(HYST_RUNS)/crossings doc/hysteresis_crossings.rst \
	  "$(call RECORD_LABEL,hysteresis)" "0 7" "$(HYST_VCMS)" $(CROSSINGS)

# Code-7 delay with mismatch, each sample at its own trip point, both ends of the common mode.
mcdelay: netlist
	signoff sim $(CONFIG) delay --corner ss_hot --samples 20 --at code=7 --at vcm=0.1,0.35 -j $(RECORD_JOBS) \
	  --out $(RECORDS)/mcdelay

# Review records: PD pulses and power-down entries while awake in both decision states, and the
# supply ramp with PD high. record_check.tcl fails on any run whose figures are over their bound.
pdpulse: netlist logic
	signoff sim $(CONFIG) pdpulse --corner ss_cold,ss_hot,ff_hot --at code=7 --at decision=0,1 --at cases=25 \
	  -j $(RECORD_JOBS) --out $(RECORDS)/pdpulse
	tclsh scripts/record_check.tcl $(RECORDS)/pdpulse pdpulse 6 wake_errors=0 glitches=0 misses=0

ramp: netlist logic
	signoff sim $(CONFIG) ramp --corner ss_cold,ff_hot --at code=7 --at ramp=1e-6,1e-5 \
	  -j $(RECORD_JOBS) --out $(RECORDS)/ramp
	tclsh scripts/record_check.tcl $(RECORDS)/ramp ramp 4 ramp_highs=0 wake_errors=0 glitches=0 misses=0

# WAKE COUNTS
# The wake bench at every code and corner, and the generated table of the counts that the bias
# needs, with the awake reference path of the wake bench. WAKE_CODES and
# WAKE_CORNERS narrow it, and the table then holds only what ran.
WAKE_CODES ?= 0 1 2 3 4 5 6 7
WAKE_CORNERS ?= tt ss_cold ss_hot ff_hot
WAKE_COUNTS := $(RECORDS)/wake_counts
comma := ,
list_of = $(subst $(eval) ,$(comma),$(strip $(1)))

.PHONY: wakecounts

# A run that fails does not stop the others. wake_table.tcl fails on every run that left no figures.
wakecounts: netlist logic
	-signoff sim $(RECORDS_CONFIG) wake --corner $(call list_of,$(WAKE_CORNERS)) --at code=$(call list_of,$(WAKE_CODES)) \
	  --at extra_awake=200e-9 --at reference=1 --schematic -j $(RECORD_JOBS) --out $(WAKE_COUNTS)
	tclsh scripts/wake_table.tcl $(WAKE_COUNTS) logic/thurcmp_seq_pkg.sv doc/wake_counts.rst \
	  "$(call RECORD_LABEL,wakecounts)" "$(WAKE_CODES)" $(WAKE_CORNERS)

# SWEEP AND PLOTS
# Delay against overdrive at every code, both ends of the common mode and every corner, on the
# extracted core. SWEEP_CODES and SWEEP_CORNERS narrow it, and the table then holds only what ran.
SWEEP := $(RECORDS)/sweep
SWEEP_CODES ?= 0 1 2 3 4 5 6 7
SWEEP_CORNERS ?= tt ss_cold ss_hot ff_hot
SWEEP_VCMS := 0.1 0.35

.PHONY: sweep

# A run that fails stays in the table as not run, and sweep_table.tcl fails after writing it.
sweep: netlist layout
	@mkdir -p $(RECORDS)
	-signoff sim $(CONFIG) sweep --corner $(call list_of,$(SWEEP_CORNERS)) --at code=$(call list_of,$(SWEEP_CODES)) \
	  --at vcm=$(call list_of,$(SWEEP_VCMS)) -j $(RECORD_JOBS) --out $(SWEEP) 2>&1 | tee $(RECORDS)/sweep.log
	tclsh scripts/sweep_table.tcl $(SWEEP) doc/sweep.rst "$(call RECORD_LABEL,sweep)" \
	  "$(SWEEP_CODES)" "$(SWEEP_VCMS)" $(SWEEP_CORNERS)

sweep-test:
	tclsh tests/sweep.test

# The datasheet plots. They read the plot data of make sweep and run the current bench at every
# code, the power-down bench at four temperatures and the wake bench at code 7, each in its own
# folder under $(PLOTS). The wake plot shows the first release of the wake bench at code 7,
# from 380 to 640 ns.
PLOTS := $(RECORDS)/plots
PLOT_CODES := 0 1 2 3 4 5 6 7
PLOT_TEMPS := -40 27 85 125
HYST_PLOT_TEMPS := -40 0 27 85 125
PLOT_SWEEP := $(SWEEP)/plot/overdrive_ss_hot.dat $(SWEEP)/plot/overdrive_tt.dat $(SWEEP)/plot/code_tt.dat
plot = gnuplot -e "$(1); output='doc/$(2).png'; run='$(3)'" plots/$(4).gp

.PHONY: plots sweep-test

# signoff sim judges the rows of these benches as well. It holds the code-0 supply row at every
# code of --at code, and the typical power-down row at ff_hot and 125 C, where the 1 uA row
# holds, so its status is not taken. plot_data.tcl fails on every run that left no figures.
plots: netlist layout logic
	@for file in $(PLOT_SWEEP); do test -s $$file || { echo "$$file is missing: run make sweep first"; exit 1; }; done
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	-signoff sim $(CONFIG) current --corner tt --at code=$(call list_of,$(PLOT_CODES)) -j $(RECORD_JOBS) --out $(PLOTS)/current
	-signoff sim $(CONFIG) pdcurrent --corner tt,ff_hot --at temp=$(call list_of,$(PLOT_TEMPS)) -j $(RECORD_JOBS) \
	  --out $(PLOTS)/pdcurrent
	-signoff sim $(CONFIG) wake --corner tt --at code=7 -j $(RECORD_JOBS) --out $(PLOTS)/wake
	-signoff sim $(CONFIG) hysteresis --corner tt --at temp=$(call list_of,$(HYST_PLOT_TEMPS)) --at code=0,7 --at vcm=0.1 \
	  -j $(RECORD_JOBS) --out $(PLOTS)/hysteresis
	tclsh scripts/plot_data.tcl current $(PLOTS)/current $(PLOTS)/current.dat "$(PLOT_CODES)"
	tclsh scripts/plot_data.tcl pdcurrent $(PLOTS)/pdcurrent $(PLOTS)/pdcurrent.dat "$(PLOT_TEMPS)" tt ff_hot
	tclsh scripts/plot_data.tcl wake $(PLOTS)/wake $(PLOTS)/wake.dat 380 640
	tclsh scripts/plot_data.tcl hysteresis $(PLOTS)/hysteresis $(PLOTS)/hysteresis.dat "$(HYST_PLOT_TEMPS)" "0 7"
	$(call plot,data='$(SWEEP)/plot/overdrive_ss_hot.dat',delay_overdrive_ss_hot,make sweep at ss_hot$(comma) plotted by make plots,overdrive)
	$(call plot,data='$(SWEEP)/plot/overdrive_tt.dat',delay_overdrive_tt,make sweep at tt$(comma) plotted by make plots,overdrive)
	$(call plot,sweep='$(SWEEP)/plot/code_tt.dat'; current='$(PLOTS)/current.dat',delay_current_code,make sweep and make plots (current bench)$(comma) both at tt,code)
	$(call plot,data='$(PLOTS)/pdcurrent.dat',pdcurrent_temperature,make plots$(comma) pdcurrent bench at tt and ff_hot,pdcurrent)
	$(call plot,data='$(PLOTS)/wake.dat',wake_code7,make plots$(comma) wake bench at tt,wake)
	$(call plot,data='$(PLOTS)/hysteresis.dat',hysteresis_temperature,make plots$(comma) hysteresis bench at tt,hysteresis)

# TEST
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

measure-test:
	tclsh tests/measure.test

records-test:
	tclsh tests/records.test

# The WAKE_CYCLES table of the RTL against the counts that doc/wake_counts.rst proposes.
wake-table-test:
	tclsh tests/wake_table.test

# The pending list is printed first, so that the verdict of signoff is the last line. The
# configurations run at once, each into its own file, and are printed in turn. Each taking every
# core would run three times as many simulations as cores while all are busy, so
# signoff/thurcmp_core.toml, with its few delay runs, and signoff/thurcmp_analog.toml, with its
# four power-down runs, take two each and signoff/thurcmp.toml all.
CORES := $(shell nproc)
CORE_JOBS := $(if $(filter 1 2 3,$(CORES)),1,2)
MAIN_JOBS := $(CORES)

test: netlist logic logic-test measure-test records-test wake-table-test model-test flow-test sweep-test layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@pids=""; for config in $(CONFIGS); do \
	  case $$config in *_core.toml|*_analog.toml) jobs=$(CORE_JOBS);; *) jobs=$(MAIN_JOBS);; esac; \
	  signoff run $$config -j $$jobs > build/$$(basename $$config .toml).signoff.out 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.out; done; \
	exit $$status

clean:
	rm -rf build
