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

# phase generator corners: model section, temperature, logic supply
PHASE_GEN_CORNERS := tt ss_cold ss_hot ff_hot
phase_gen_tt := tt 27 1.2
phase_gen_ss_cold := ss -40 1.08
phase_gen_ss_hot := ss 85 1.08
phase_gen_ff_hot := ff 85 1.32

.PHONY: seq sequencer-bench sequencer-reset sequencer-bench-gates sequencer-reset-gates
.PHONY: sequencer-spice phase-gen-bench phase-gen-corners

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
	vvp -n $(BUILD)/sim/sequencer_tb.vvp

sequencer-reset:
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_reset_tb.vvp benches/sequencer_reset_tb.sv $(SEQUENCER_RTL)
	vvp -n $(BUILD)/sim/sequencer_reset_tb.vvp

sequencer-bench-gates: $(SEQUENCER_GATES)
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_tb_gates.vvp benches/sequencer_tb.sv $(SEQUENCER_GATES) $(LOGIC_STDCELL_VERILOG) \
	  2> $(BUILD)/sim/sequencer_tb_gates.log || (cat $(BUILD)/sim/sequencer_tb_gates.log; false)
	vvp -n $(BUILD)/sim/sequencer_tb_gates.vvp

sequencer-reset-gates: $(SEQUENCER_GATES)
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $(BUILD)/sim/sequencer_reset_tb_gates.vvp benches/sequencer_reset_tb.sv $(SEQUENCER_GATES) $(LOGIC_STDCELL_VERILOG) \
	  2> $(BUILD)/sim/sequencer_reset_tb_gates.log || (cat $(BUILD)/sim/sequencer_reset_tb_gates.log; false)
	vvp -n $(BUILD)/sim/sequencer_reset_tb_gates.vvp

# ngspice benches, one run folder each
phase-gen-bench: PHASE_GEN_CORNERS := tt
phase-gen-bench phase-gen-corners:
	@for corner in $(PHASE_GEN_CORNERS); do \
	  folder=$(BUILD)/phase_gen/$$corner; \
	  mkdir -p $$folder && cp $(LOGIC_SPICEINIT) $$folder/.spiceinit; \
	  set -- $$(case $$corner in \
	    tt) echo $(phase_gen_tt);; ss_cold) echo $(phase_gen_ss_cold);; \
	    ss_hot) echo $(phase_gen_ss_hot);; ff_hot) echo $(phase_gen_ff_hot);; esac); \
	  sed -e "s/mos_tt/mos_$$1/" -e "s/^\.temp .*/.temp $$2/" -e "s/vdd_logic=1\.2/vdd_logic=$$3/" \
	    -e "s#\.\./cells/#$(CURDIR)/cells/#" benches/phase_gen.sp > $$folder/phase_gen.sp; \
	  (cd $$folder && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b phase_gen.sp > phase_gen.log 2>&1); \
	  echo "corner = $$corner"; grep -E '^[a-z_]+ = ' $$folder/phase_gen.log; \
	done

sequencer-spice: $(SEQUENCER_SPICE)
	mkdir -p $(BUILD)/sequencer_spice
	cp $(LOGIC_SPICEINIT) $(BUILD)/sequencer_spice/.spiceinit
	sed -e "s#\.\./cells/#$(CURDIR)/cells/#" -e "s#\.\./build/cells/#$(abspath $(BUILD))/cells/#" \
	  benches/sequencer_spice.sp > $(BUILD)/sequencer_spice/sequencer_spice.sp
	cd $(BUILD)/sequencer_spice && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b sequencer_spice.sp > sequencer_spice.log 2>&1
	grep -E '^[a-z_]+ = |^Total|CPU time' $(BUILD)/sequencer_spice/sequencer_spice.log
