# Icarus builds of horvan_ctrl for d_cosim

IVERILOG ?= iverilog
BUILD    := ../build/rtl
SOURCES  := horvan_ctrl.sv horvan_ctrl_cosim.sv
FLAGS    := -g2012 -Wall -s horvan_ctrl_cosim

all: $(BUILD)/horvan_ctrl.vvp $(BUILD)/horvan_ctrl_gap2.vvp

$(BUILD)/horvan_ctrl.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) $(FLAGS) -o $@ $(SOURCES)

$(BUILD)/horvan_ctrl_gap2.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) $(FLAGS) -P horvan_ctrl_cosim.STEP_GAP=2 -o $@ $(SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/horvan_ctrl.vvp $(BUILD)/horvan_ctrl_gap2.vvp

.PHONY: all clean
