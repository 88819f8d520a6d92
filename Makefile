SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

.PHONY: all netlist logic logic-test sim mc headroom test clean

all: netlist logic

# LOGIC

# NETLISTS

# SIMULATION

# TEST

clean:
	rm -rf build
