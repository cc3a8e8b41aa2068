# Lint of the receiver logic with Icarus and Yosys (read_slang)
BUILD   ?= ../build/logic
SOURCES := $(wildcard *.sv)
TOP     := rx_logic

.PHONY: lint icarus yosys clean

lint: icarus yosys

icarus: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s $(TOP) -o $(BUILD)/lint.vvp $(SOURCES)

# abc and read_slang write temporaries under TMPDIR, and a long TMPDIR has hung abc here
yosys: $(SOURCES)
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/lint_yosys.log \
	  -p "read_slang $(SOURCES); hierarchy -check -top $(TOP); proc; check -assert"

clean:
	rm -f $(BUILD)/lint.vvp $(BUILD)/lint_yosys.log
