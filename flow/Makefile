ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

IVERILOG ?= iverilog
VVP ?= vvp
WORK ?= $(ROOT)/build/flow/work
NETLIST ?= $(WORK)/results/ihp-sg13g2/sar_cal/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODELS := $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
GATES_DIR := $(ROOT)/build/flow/gates
GATES_IMAGE := $(ROOT)/build/rtl/sar_cal_gates_cosim.vvp
SEQUENCES ?= 3000

# Icarus skips the models' ifnone edge paths, whose delays are zero anyway. The netlist has no timescale of
# its own, so it always follows a file that has one.
QUIET := grep -v 'sorry: ifnone with an edge-sensitive path is not supported' >&2 || true

.PHONY: all gates gates-check
all:
	cd $(ROOT) && python3 flow/run_flow.py

$(NETLIST): $(ROOT)/rtl/sar_cal.sv $(addprefix $(ROOT)/flow/,config.mk constraint.sdc post_cts.tcl make_tracks.tcl fastroute.tcl)
	cd $(ROOT) && python3 flow/run_flow.py --work $(WORK)

# sar_cal for d_cosim from the routed netlist and the kit's cell models
gates: $(GATES_IMAGE)

$(GATES_IMAGE): $(ROOT)/rtl/sar_cal_cosim.sv $(NETLIST)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s sar_cal_cosim -o $@ $(ROOT)/rtl/sar_cal_cosim.sv $(NETLIST) $(MODELS) 2>&1 | { $(QUIET); }

# RTL and netlist side by side over random cmp sequences with resets
gates-check: $(GATES_DIR)/gates_check.vvp
	$(VVP) -n $< +sequences=$(SEQUENCES) | tee $(GATES_DIR)/gates_check.log
	grep -q '^unknown_outputs = 0$$' $(GATES_DIR)/gates_check.log
	grep -q '^mismatches = 0$$' $(GATES_DIR)/gates_check.log

$(GATES_DIR)/sar_cal_gates.v: $(NETLIST)
	mkdir -p $(dir $@)
	sed -E 's/^module sar_cal ?\(/module sar_cal_gates (/' $< > $@
	grep -q '^module sar_cal_gates (' $@

$(GATES_DIR)/gates_check.vvp: $(ROOT)/flow/gates_check.sv $(ROOT)/rtl/sar_cal.sv $(GATES_DIR)/sar_cal_gates.v
	$(IVERILOG) -g2012 -s gates_check -o $@ $^ $(MODELS) 2>&1 | { $(QUIET); }
