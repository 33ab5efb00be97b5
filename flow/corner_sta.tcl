# ---------------------------------------------------------------------------
# corner_sta.tcl      worst setup and hold slack at one corner
# ---------------------------------------------------------------------------

set sta_recovery_removal_checks_enabled 1

read_db      $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
