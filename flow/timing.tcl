# Kreslo sequencer timing of the routed layout

set platform $::env(PLATFORM_DIR)
set work $::env(TIMING_WORK)

# Load both library corners and the routed design
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(ROUTED_ODB)
read_sdc $::env(KRESLO_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/kreslo_seq.spef
read_spef $work/kreslo_seq.spef

# Derate every delay by 5 % toward the failing side
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and slacks of each corner
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 > $work/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 > $work/hold_$corner.rpt
    set scene [sta::find_scene $corner]
    puts [format "timing %s setup %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
    puts [format "timing %s hold %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
exit
