# Sequencer for ngspice's d_cosim (Icarus)
ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
VVP := $(BUILD)/tisra_seq_cosim.vvp

.PHONY: all clean

all: $(VVP)

$(VVP): tisra_seq_cosim.sv tisra_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s tisra_seq_cosim -o $@ tisra_seq_cosim.sv tisra_seq.sv

clean:
	rm -f $(VVP)

# the reset test and the self-checking bench around model/tisra_model.sv, in Icarus
.PHONY: seq
seq:
	python3 tb/run.py
