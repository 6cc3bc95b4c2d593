# Kreslo routed sequencer netlist

# Write the routed design's cells as Verilog, fill cells included
puts "seq_routed: reading $::env(ROUTED_ODB)"
read_db $::env(ROUTED_ODB)
write_verilog $::env(ROUTED_VERILOG)
puts "seq_routed: wrote $::env(ROUTED_VERILOG)"
exit
