# Kreslo sequencer synthesis

yosys -import

set lib $::env(SEQ_LIB)
set out $::env(SEQ_OUT)

# Read the kit cells and the RTL
puts "seq_synth: reading $lib"
read_liberty -lib $lib
read_slang -D SYNTHESIS rtl/kreslo_clock_gate.sv rtl/kreslo_seq.sv --top kreslo_seq
hierarchy -check -top kreslo_seq

# Map onto the kit library
puts "seq_synth: mapping kreslo_seq"
synth -top kreslo_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
puts "seq_synth: writing $out/kreslo_seq_gl.json"
check -assert -mapped
tee -o $out/kreslo_seq_stat.txt stat -liberty $lib
write_json $out/kreslo_seq_gl.json
write_verilog -noattr $out/kreslo_seq_gl.v
