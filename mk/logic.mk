# Phase generator and phase sequencer

PDK_ROOT ?= /opt/pdk
BUILD ?= build

LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2
LOGIC_STDCELL := $(LOGIC_KIT)/libs.ref/sg13g2_stdcell
LOGIC_STDCELL_SPICE := $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice
LOGIC_STDCELL_VERILOG := $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $(LOGIC_STDCELL)/verilog/sg13g2_udp.v
LOGIC_SPICEINIT := $(LOGIC_KIT)/libs.tech/ngspice/.spiceinit

SEQUENCER_RTL := rtl/phase_sequencer.sv
SEQUENCER_JSON := $(BUILD)/synth/phase_sequencer.json
SEQUENCER_GATES := $(BUILD)/synth/phase_sequencer_gates.v
SEQUENCER_SPICE := $(BUILD)/cells/phase_sequencer.sp


.PHONY: seq sequencer-bench sequencer-reset sequencer-bench-gates sequencer-reset-gates

# synthesis
seq: $(SEQUENCER_SPICE)

$(SEQUENCER_JSON) $(SEQUENCER_GATES) &: $(SEQUENCER_RTL) flow/synth.tcl
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp BUILD=$(BUILD) yosys -q -l $(BUILD)/synth/yosys.log -c flow/synth.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_JSON) hamcap/netlist.py
	python3 hamcap/netlist.py $< $@ --top phase_sequencer --cells $(LOGIC_STDCELL_SPICE)

# logic benches in Icarus
# Icarus prints a "sorry" line for every ifnone edge path in the kit's cell
# models, so the gate-level compile goes to a log that is shown only on error.
sequencer-bench:
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_tb.vvp benches/sequencer_tb.sv $(SEQUENCER_RTL)
	vvp -n $(BUILD)/sim/sequencer_tb.vvp $(SEQUENCER_PLUSARGS)

sequencer-reset:
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_reset_tb.vvp benches/sequencer_reset_tb.sv $(SEQUENCER_RTL)
	vvp -n $(BUILD)/sim/sequencer_reset_tb.vvp $(SEQUENCER_PLUSARGS)

sequencer-bench-gates: $(SEQUENCER_GATES)
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_tb_gates.vvp benches/sequencer_tb.sv $(SEQUENCER_GATES) $(LOGIC_STDCELL_VERILOG) \
	  2> $(BUILD)/sim/sequencer_tb_gates.log || (cat $(BUILD)/sim/sequencer_tb_gates.log; false)
	vvp -n $(BUILD)/sim/sequencer_tb_gates.vvp $(SEQUENCER_PLUSARGS)

sequencer-reset-gates: $(SEQUENCER_GATES)
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_reset_tb_gates.vvp benches/sequencer_reset_tb.sv $(SEQUENCER_GATES) $(LOGIC_STDCELL_VERILOG) \
	  2> $(BUILD)/sim/sequencer_reset_tb_gates.log || (cat $(BUILD)/sim/sequencer_reset_tb_gates.log; false)
	vvp -n $(BUILD)/sim/sequencer_reset_tb_gates.vvp $(SEQUENCER_PLUSARGS)
