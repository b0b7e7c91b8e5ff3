# ------------------------------------------------------------------------------
# timing.tcl    final layout timed at one corner
# ------------------------------------------------------------------------------
# openroad -exit flow/timing.tcl, with FLOW_LIBERTY, FLOW_ODB, FLOW_SPEF,
# FLOW_SDC and FLOW_REPORTS set. One corner is loaded per session, so every
# clock latency and data path comes from the same Liberty.

set reports $env(FLOW_REPORTS)

read_liberty $env(FLOW_LIBERTY)
read_db      $env(FLOW_ODB)
read_sdc     $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew capacitance fanout} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew capacitance fanout} -digits 4 > $reports/hold.rpt

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set cells 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {![$master isFiller]} {
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}

set area [open $reports/area.rpt w]
puts $area [format "Cell area %.2f um^2" $cells]
puts $area [format "Core area %.2f um^2" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
close $area
report_design_area
