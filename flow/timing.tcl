# ============================================================================
# timing.tcl   routed lasquen_ctrl timed at one corner
# ============================================================================

foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
set corner $::env(FLOW_CORNER)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# The SDC sets the loads, so the SPEF is read after it.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) >= 1e-6} {
        error "timing: no $check path at the $corner corner"
    }
    puts "${check}_slack_${corner}_ns = [sta::format_time $slack 4]"
}
