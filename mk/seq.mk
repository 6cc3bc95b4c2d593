# Kreslo sequencer build

SEQ_BUILD  := build/seq
SEQ_RTL    := rtl/kreslo_clock_gate.sv rtl/kreslo_seq.sv
SEQ_KIT    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB    := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS  := $(SEQ_KIT)/spice/sg13g2_stdcell.spice
SEQ_ROUTED := build/flow/results/ihp-sg13g2/kreslo_seq/base/5_route.odb
SEQ_PORTS  := clk,rst_n,en,pg,bias_en,clamp_n,ready,timeout

.PHONY: seq
seq: $(SEQ_BUILD)/kreslo_seq.vvp $(SEQ_BUILD)/kreslo_seq_routed.spice

# Compile the RTL for d_cosim
$(SEQ_BUILD)/kreslo_seq.vvp: $(SEQ_RTL) rtl/kreslo_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s kreslo_seq_cosim -o $@ $^

# Route the sequencer in the stock flow
$(SEQ_ROUTED): $(SEQ_RTL) flow/config.mk flow/kreslo_seq.sdc flow/flow.py flow/timing.tcl
	python3 flow/flow.py

# Write the routed cells as Verilog, then at transistor level
$(SEQ_BUILD)/kreslo_seq_routed.v: $(SEQ_ROUTED) scripts/seq_routed.tcl
	@mkdir -p $(@D)
	ROUTED_ODB=$< ROUTED_VERILOG=$@ openroad -no_init -exit scripts/seq_routed.tcl > $(SEQ_BUILD)/routed.log

$(SEQ_BUILD)/kreslo_seq_routed.json: $(SEQ_BUILD)/kreslo_seq_routed.v
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(SEQ_LIB); read_verilog $<; hierarchy -check -top kreslo_seq; write_json $@"

$(SEQ_BUILD)/kreslo_seq_routed.spice: $(SEQ_BUILD)/kreslo_seq_routed.json scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $< $(SEQ_CELLS) --name kreslo_seq_routed --ports $(SEQ_PORTS) -o $@
