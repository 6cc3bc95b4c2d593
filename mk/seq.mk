# Kreslo sequencer build

SEQ_BUILD := build/seq
SEQ_RTL   := rtl/kreslo_clock_gate.sv rtl/kreslo_seq.sv
SEQ_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB   := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS := $(SEQ_KIT)/spice/sg13g2_stdcell.spice

.PHONY: seq
seq: $(SEQ_BUILD)/kreslo_seq.vvp $(SEQ_BUILD)/kreslo_seq_gl.spice

# Compile the RTL for d_cosim
$(SEQ_BUILD)/kreslo_seq.vvp: $(SEQ_RTL) rtl/kreslo_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s kreslo_seq_cosim -o $@ $^

# Synthesise onto the kit cells
$(SEQ_BUILD)/kreslo_seq_gl.json: $(SEQ_RTL) scripts/seq_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SEQ_LIB=$(SEQ_LIB) SEQ_OUT=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl

# Write the transistor-level subcircuit
$(SEQ_BUILD)/kreslo_seq_gl.spice: $(SEQ_BUILD)/kreslo_seq_gl.json scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $< $(SEQ_CELLS) -o $@
