RTL_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILD_DIR ?= $(abspath $(RTL_DIR)../build/rtl)
IVERILOG ?= iverilog

SOURCES := $(RTL_DIR)sar_cal.sv $(RTL_DIR)sar_cal_cosim.sv

.PHONY: all clean
all: $(BUILD_DIR)/sar_cal_cosim.vvp

# image loaded by d_cosim (simulation="ivlng") in the benches
$(BUILD_DIR)/sar_cal_cosim.vvp: $(SOURCES)
	mkdir -p $(BUILD_DIR)
	$(IVERILOG) -g2012 -s sar_cal_cosim -o $@ $(SOURCES)

clean:
	rm -f $(BUILD_DIR)/sar_cal_cosim.vvp
