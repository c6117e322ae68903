# ---------------------------------------------------------------------------
# slack.tcl    derated slack of the routed sequencer per corner
# ---------------------------------------------------------------------------

foreach name {ABECAM_RESULTS SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl: $name is not set"
    }
}

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

read_db   $::env(ABECAM_RESULTS)/6_final.odb
read_sdc  $::env(ABECAM_RESULTS)/6_final.sdc
read_spef $::env(ABECAM_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts [format "slack %s setup %.4f" $corner $setup]
    puts [format "slack %s hold %.4f" $corner $hold]
}
