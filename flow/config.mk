# Kreslo sequencer in the stock flow

export DESIGN_NAME     = kreslo_seq
export DESIGN_NICKNAME = kreslo_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KRESLO_ROOT)/rtl/kreslo_clock_gate.sv $(KRESLO_ROOT)/rtl/kreslo_seq.sv
export SDC_FILE      = $(KRESLO_ROOT)/flow/kreslo_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area and leave the ports unbuffered, because every cell leaks in power-down and the
# sequencer has 14 ns of setup slack. Its ports meet kit buffers at the macro's edge.
export ABC_AREA          = 1
export DONT_BUFFER_PORTS = 1

# Repair both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Clock tree within the Liberty fanout limit of 8, on the smallest buffer, which drives a
# cluster of 8 flops at 50 MHz with less leakage than the platform's sg13g2_buf_4 and buf_8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_BUF_LIST      = sg13g2_buf_1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Route on the cells' grid
export MAKE_TRACKS   = $(KRESLO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KRESLO_ROOT)/flow/fastroute.tcl
