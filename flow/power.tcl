# ------------------------------------------------------------------------------
# power.tcl    final layout power under one activity file
# ------------------------------------------------------------------------------
# openroad -exit flow/power.tcl, with FLOW_LIBERTY, FLOW_ODB, FLOW_SPEF,
# FLOW_SDC, FLOW_VCD, FLOW_SCOPE and FLOW_REPORT set.

read_liberty $env(FLOW_LIBERTY)
read_db      $env(FLOW_ODB)
read_sdc     $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $env(FLOW_SPEF)

# A VCD of the RTL meets the netlist at its ports only, and the timer
# propagates their activity through the logic. A VCD of the netlist's own
# simulation holds every cell pin.
read_vcd -scope $env(FLOW_SCOPE) $env(FLOW_VCD)
report_activity_annotation > $env(FLOW_REPORT)
report_power -digits 4 >> $env(FLOW_REPORT)
